* StrongARM comparator

.subckt comparator inp inn thp thn clk q qb vdda vssa

* clocked tail
* wide and short, so the tail adds little resistance under the input pairs
XMtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* signal and threshold pairs
* 2 um2 each gives about 2.4 mV Vth sigma a device, near 5 mV input offset for all four
XMinp sidep inp tail vssa sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMthn sidep thn tail vssa sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinn siden inn tail vssa sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMthp siden thp tail vssa sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative latch
* L=0.3 for matching, its offset is divided by the gain of the input pairs
XMlatnp outn outp sidep vssa sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlatnn outp outn siden vssa sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlatpp outn outp vdda vdda sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlatpn outp outn vdda vdda sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge switches
* Reset the inner nodes as well as the outputs, so no charge carries over into the next decision.
* PMOS lengths of 0.25 or more everywhere cut the off leakage at ff and 125 C about a thousandfold.
XMrsp sidep clk vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsn siden clk vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrop outp clk vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMron outn clk vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* Buffer the latch outputs, because the set-reset latch loads them unequally
* depending on its state, which showed up as 26 mV of hysteresis.
XMbufpn outpb outp vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbufpp outpb outp vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbufnn outnb outn vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbufnp outnb outn vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdrvsn setb outnb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdrvsp setb outnb vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdrvrn resetb outpb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdrvrp resetb outpb vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch
* setb falls on a positive decision
Xset q setb qb vdda vssa comparator_nand
Xreset qb resetb q vdda vssa comparator_nand

.ends comparator

* two-input NAND
* small gates, the latch drives only its own feedback and the next block
.subckt comparator_nand y a b vdda vssa
XMpa y a vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb y b vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna y a mid vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb mid b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator_nand
