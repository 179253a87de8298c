* Switched-capacitor CMFB
.subckt cmfb outp outn cmc vcm vbcm ph_a ph_r vdda vssa

* phase complements
* Standard-Vt, because low-Vt devices between the rails would add to the power-down current.
XMiap pha_b ph_a vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMian pha_b ph_a vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMirp phr_b ph_r vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMirn phr_b ph_r vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense capacitors, 120 fF
XCsp outp cmc sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6
XCsn outn cmc sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6

* refresh capacitors, 120 fF
XCrp rtp rbp sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6
XCrn rtn rbn sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6

* refresh switches
* Low-Vt pairs, all eight alike on both sides. The standard-Vt 1/0.15 pairs conducted 2.2 uS
* near 0.93 V at ss_cold and left the top plate 94 mV from vcm after the refresh.
* The PMOS width comes from residue runs on the extraction at 1, 2 and 4 um, where the held copy's
* error at ff_hot fell from 2.68 to 2.05 and 1.67 mV. With 1 um on the bottom plates alone it
* rose from 0.75 to 1.18 mV at tt.
XMrvpn rtp ph_r vcm vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrvpp rtp phr_b vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrbpn rbp ph_r vbcm vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrbpp rbp phr_b vbcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrvnn rtn ph_r vcm vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrvnp rtn phr_b vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrbnn rbn ph_r vbcm vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrbnp rbn phr_b vbcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplify switches, the refresh pairs again
XMaopn rtp ph_a outp vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMaopp rtp pha_b outp vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMacpn rbp ph_a cmc vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMacpp rbp pha_b cmc vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMaonn rtn ph_a outn vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMaonp rtn pha_b outn vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMacnn rbn ph_a cmc vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMacnp rbn pha_b cmc vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends cmfb
