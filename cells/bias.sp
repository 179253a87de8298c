* Constant-gm bias with power-down
.subckt bias pd vbn vbnc vbp vbpc vbcm vcm vdda vssa

* power-down inverter
* PMOS at L = 0.25, because at L = 0.15 it leaks strongly at ff, 125 C.
XMinvp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core, 6 uA set by the 9.4 kOhm resistor, 4:1 ratio
* The NMOS units are twice as wide as before, for half the current density and a lower
* saturation voltage in every vbn mirror; the resistor is shorter to keep 6 uA.
XMn1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMn2 vbp vbn ns vssa sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XR1 ns vssa vssa sky130_fd_pr__res_high_po_0p35 l=8.5
* PMOS units of W = 18, a third of the old density, for the folding sources
XMp3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMp4 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16

* start-up, weak pull-up released by pd
* Pull vbp and vbpc down until vbn is up, so the large OTA gate loads do not slew on 6 uA.
XMs1 vbp nx vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 nx vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMs3 nx pd vdda vdda sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4 nx pd vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs5 vbpc nx vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode gate, 6 uA
* The diode sits at 12 times the density of the cascodes, which puts the sinks about 0.1 V
* above their saturation voltage at every corner.
XMp5 vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMn5 vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
* decoupling, because the CMFB's kicks on the sinks reach this line through the cascodes
XMcbnc vssa vbnc vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* PMOS cascode gate, 6 uA
* L = 0.5 as in the cascodes, so its threshold follows theirs across corners.
XMn6 vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMp6 vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* CMFB reference, 6 uA replica of the sink gate
* Keep vbcm off the vbn node, because the refresh capacitors kick it every cycle.
* Replica current and decoupling are twice those of the first cut, because the low-Vt refresh
* switches kicked vbcm by over 1 % at ff_hot with 3 uA and 1.1 pF.
XMp7 vbcm vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMn7 vbcm vbcm vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMcbcm vssa vbcm vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* power-down clamps
XMpd5 vbcm pd vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd1 vbn pd vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd2 vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd3 vbnc pd vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd4 vbpc pdb vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd6 vcm pd vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm reference, 2 x 100 kOhm, and its filter to both rails
* Switches of about 50 ohm. At 200 ohm the PMOS exceeded the NMOS by about 130 ohm and held the
* tap 0.4 to 0.7 mV under half the supply at every corner. The filter is small, because the
* reference must be up within 1 us of power-down release.
XMdt dt pd vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=80 nf=8 ad=10.15 as=13.05 pd=82.32 ps=105.9
XR3 dt vref vssa sky130_fd_pr__res_high_po_0p35 l=100
XR4 vref db vssa sky130_fd_pr__res_high_po_0p35 l=100
XMdb db pdb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=27.16 ps=40.74
XC1 vref vssa sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2 vdda vref sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* vcm buffer, unity gain, 36 uA
* Every plate that meets vcm dumps the common-mode charge that the input switches leave on the
* stage, up to 170 fC at once, so vcm carries 45 pF and the buffer restores its DC level. The
* tail current sets how fast it recovers after the wake-up precharge, 240 ns at half of it.
XMvt vtail vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMv1 vd1 vref vtail vssa sky130_fd_pr__nfet_01v8 L=4 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XMv2 vcm vcm vtail vssa sky130_fd_pr__nfet_01v8 L=4 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XMv3 vd1 vd1 vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* 3 % wider than its diode, which cancels the offset from the 0.3 V lower drain of the diode side
XMv4 vcm vd1 vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=66 nf=8 ad=9.57 as=11.96 pd=68.32 ps=85.4

* vcm decoupling, 45 pF of gate at L = 5, short enough for the channel to follow a kick
XMcvcm1 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8 L=5 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMcvcm2 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8 L=5 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMcvcm3 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8 L=5 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMcvcm4 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8 L=5 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* wake-up precharge of the decoupling
* An eighth of the reference-side current is compared with 3/32 of the tail, so the precharge
* runs only while vcm sits well below the reference, which a buffer in balance never reaches;
* the buffer alone would slew for microseconds. Both sides are wide, because at W = 1 the ratio
* drifted at ss, -40 C until the precharge stayed half on.
XMvs vsense vd1 vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMvk vsense vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMgn1 gpre vsense xg vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgn2 xg pdb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgp1 gpre vsense vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgp2 gpre pdb vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpre vcm gpre vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
