* Constant-gm bias with power-down
.subckt bias pd vbn vbnc vbp vbpc vbcm vcm vdda vssa

* power-down inverter
XMinvp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core, 6 uA set by the 9.6 kOhm resistor, 4:1 ratio
XMn1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2 vbp vbn ns vssa sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XR1 ns vssa vssa sky130_fd_pr__res_high_po_0p35 l=9
XMp3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp4 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* start-up, weak pull-up released by pd
* Pull vbp and vbpc down until vbn is up, so the large OTA gate loads do not slew on 6 uA.
XMs1 vbp nx vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 nx vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs3 nx pd vdda vdda sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4 nx pd vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs5 vbpc nx vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode gate
XMp5 vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn5 vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 L=4 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* PMOS cascode gate
XMn6 vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp6 vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 L=1.4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CMFB reference, 3 uA replica of the sink gate
* Keep vbcm off the vbn node, because the refresh capacitors kick it every cycle.
XMp7 vbcm vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn7 vbcm vbcm vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcbcm vssa vbcm vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* power-down clamps
XMpd5 vbcm pd vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd1 vbn pd vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd2 vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd3 vbnc pd vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd4 vbpc pdb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm divider, 2 x 100 kOhm, and decoupling to both rails
XMdt dt pd vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3 dt vcm vssa sky130_fd_pr__res_high_po_0p35 l=100
XR4 vcm db vssa sky130_fd_pr__res_high_po_0p35 l=100
XMdb db pdb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 vcm vssa sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6
XC2 vdda vcm sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6

.ends bias
