* Folded-cascode OTA
.subckt ota inp inn outp outn cmc vbn vbnc vbp vbpc vdda vssa

* tail, 120 uA, 20 units of the bias diode
XMtail tail vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

* input pair, 60 uA each, gm about 1.1 mS
* inp draws from the outn fold node, so outp - outn follows inp - inn.
XMinp foldn inp tail vssa sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMinn foldp inn tail vssa sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* folding sources, 120 uA, 20 units of the bias PMOS
XMsrcp foldp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=120 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4
XMsrcn foldn vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=120 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4

* PMOS cascodes, L=1 for gain
XMcasp outp vbpc foldp vdda sky130_fd_pr__pfet_01v8 L=1 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
XMcasn outn vbpc foldn vdda sky130_fd_pr__pfet_01v8 L=1 W=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1

* NMOS cascodes, L=1 for gain
XMcanp outp vbnc sinkp vssa sky130_fd_pr__nfet_01v8 L=1 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XMcann outn vbnc sinkn vssa sky130_fd_pr__nfet_01v8 L=1 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* fixed half of the sinks, 30 uA
XMsnkp sinkp vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMsnkn sinkn vbn vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* common-mode half of the sinks, gated by cmc
XMcmp sinkp cmc vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMcmn sinkn cmc vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

.ends ota
