* Folded-cascode OTA
.subckt ota inp inn outp outn cmc vbn vbnc vbp vbpc vdda vssa

* tail, 120 uA at the 1.5 uA/um density of the bias diode
XMtail tail vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

* input pair, gm/Id near 17 at 60 uA for gm about 1 mS
XMinp foldn inp tail vssa sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMinn foldp inn tail vssa sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* folding sources, 156 uA, L=1 for output resistance
XMsrcp foldp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=156 nf=26 ad=22.62 as=24.36 pd=163.5 ps=176.1
XMsrcn foldn vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=156 nf=26 ad=22.62 as=24.36 pd=163.5 ps=176.1

* PMOS cascodes
XMcasp outp vbpc foldp vdda sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMcasn outn vbpc foldn vdda sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* NMOS cascodes
XMcanp outp vbnc sinkp vssa sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMcann outn vbnc sinkn vssa sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* fixed half of the sinks
XMsnkp sinkp vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMsnkn sinkn vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* common-mode half of the sinks, gated by cmc
XMcmp sinkp cmc vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMcmn sinkn cmc vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

.ends ota
