* Stage switch network
.subckt switches_inv a y vdda vssa wn=0.42 wp=0.84
XMN y a vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* PMOS of every logic gate at L = 0.25, because at L = 0.15 the logic leaked 14.5 uA in
* power-down at ff, 1.89 V, 125 C
XMP y a vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends switches_inv

.subckt switches_nand2 a b y vdda vssa
* stack of two, doubled width
XMN1 y a x vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 x b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1 y a vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 y b vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends switches_nand2

.subckt switches_nand3 a b c y vdda vssa
* stack of three, tripled width
XMN1 y a x1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN2 x1 b x2 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN3 x2 c vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP1 y a vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 y b vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP3 y c vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends switches_nand3

.subckt switches_nand4 a b c d y vdda vssa
* stack of four, quadrupled width
XMN1 y a x1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN2 x1 b x2 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN3 x2 c x3 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN4 x3 d vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP1 y a vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 y b vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP3 y c vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP4 y d vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends switches_nand4

.subckt switches_nor2 a b y vdda vssa
* series pull-up, widened for the stack and the hole mobility
XMN1 y a vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 y b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 x a vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP2 y b x vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends switches_nor2

.subckt switches_delay a y yb vdda vssa lc=3 lcp=0.55 wo=0.42
* long-channel inverter, about 2.7 ns each way at the default lengths; wo widens both
* restoring inverters where they drive long tracks
XMN m a vssa vssa sky130_fd_pr__nfet_01v8 L={lc} W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP m a vdda vdda sky130_fd_pr__pfet_01v8 L={lcp} W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MOS load, one of each type so the rising and falling ramps see similar capacitance
XCN vssa m vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP vdda m vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* restoring stages
XI1 m y vdda vssa switches_inv wn={wo} wp={2*wo}
XI2 y yb vdda vssa switches_inv wn={wo} wp={2*wo}
.ends switches_delay

.subckt switches_drive ctlb gn gp vdda vssa wn=0.84 wp=1.68
* two inverters, gate of the NMOS half first, then the PMOS half
XI1 ctlb gn vdda vssa switches_inv wn={wn} wp={wp}
XI2 gn gp vdda vssa switches_inv wn={wn} wp={wp}
.ends switches_drive

.subckt switches_tg a b gn gp vdda vssa wn=5 wp=14
* low-Vt pair, PMOS at its 0.35 um minimum length
XMN a gn b vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a gp b vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends switches_tg

.subckt switches clk samp lvl bank sela_p sela_m selb_p selb_m cclk pd comp_clk ph_a ph_r vinp vinn vrefp vrefn vcm resp resn sump sumn oap oan cai_p cao_p cbi_p cbo_p cai_n cao_n cbi_n cbo_n vdda vssa

* buffer prompt inputs
XIS0 samp sb0 vdda vssa switches_inv
XIS1 sb0 s0 vdda vssa switches_inv
XIL0 lvl lb0 vdda vssa switches_inv
XIL1 lb0 l0 vdda vssa switches_inv
XIB0 bank bb0 vdda vssa switches_inv
XIB1 bb0 b0 vdda vssa switches_inv

* delay inputs, first tap for outer turn-off, second tap for turn-on (the direct switch
* turns on earlier, see its decode)
* The selects need no delay, because the control changes a bank's select only while that
* bank is the CLS bank and its DAC switches are held open by the bank taps.
* A rising input passes the NMOS of each cell (lc) and a falling one its PMOS (lcp). Only the
* rising edges of samp and lvl turn the direct switch off on its slow limited edge, so only
* the NMOS paths are long: the input, tie and CLS inner-plate switches turn on after that edge
* has ended. The PMOS paths are short, because on the drawn stage the estimate must start
* early enough for the comparator reset and the strobe in the middle of its clock.
* The third sample cell's falling path is the shortest, because at the end of the sample
* only the bank's DAC switches wait for it (after the bank's res switch has opened at the
* first tap); with L = 0.55 um it connected the DAC 37 ns into the first estimate at ss_cold.
* The third cell drives eight gates and the second the direct switch's decode across the
* network, hence their wider restoring inverters.
XDS1 s0 s1 sb1 vdda vssa switches_delay lc=6 lcp=0.55
XDS2 s1 s1x s1xb vdda vssa switches_delay lc=4 lcp=0.55 wo=1.26
XDS3 s1x s2 sb2 vdda vssa switches_delay lc=4 lcp=0.25 wo=1.26
* The level-shift taps leave the direct switch fully off 4.4 ns before the CLS inner plate
* meets the OTA output at ff_hot, and let that happen 31 to 36 ns into the level shift at the
* slow corners of the drawn stage (58 ns with L = 6 um, too late to settle).
XDL1 l0 l1 lb1 vdda vssa switches_delay lc=1.5 lcp=0.55
XDL2 l1 l1x l1xb vdda vssa switches_delay lc=3 lcp=0.55
* lb2 has no load since the vcm switches moved to the second cell; the cell's ports stay as
* they are for every delay cell
XDL3 l1x l2 lb2 vdda vssa switches_delay lc=3 lcp=0.55
* Both edges of bank start an estimate, so the bank cells are short both ways. The first cell
* only orders the inner turn-off before the outer one; the two after it are the break-before-
* make gap between a bank's res and DAC switches (2.9 ns at ff_hot, 4.1 ns at ss_cold on the
* drawn network), and the NMOS length sets the rising path near the falling one, so the DAC
* bank connects 18 to 23 ns into the estimate at ss_cold (25 to 27 ns with L = 2 um).
* Restoring inverters three times the minimum drive the long tap tracks of the drawn network.
XDB1 b0 b1 bb1 vdda vssa switches_delay lc=0.5 lcp=0.25 wo=1.26
XDB2 b1 b1x b1xb vdda vssa switches_delay lc=1.2 lcp=0.35 wo=1.26
XDB3 b1x b2 bb2 vdda vssa switches_delay lc=1.2 lcp=0.35 wo=1.26
* decode inner switches from prompt and second-tap inputs; the vcm switches turn on at the
* level shift's second cell, 2 cells after the OTA output switches open, not its third, which
* closed them 33 ns into the estimate at ss_cold, 9 ns before the strobe
XGTIE s0 s2 tieb vdda vssa switches_nand2
XGAVCM bb0 lb0 bb2 l1xb avcmb vdda vssa switches_nand4
XGAOA bb0 l0 bb2 l2 aoab vdda vssa switches_nand4
XGASUM b0 b2 asumb vdda vssa switches_nand2
XGBVCM b0 lb0 b2 l1xb bvcmb vdda vssa switches_nand4
XGBOA b0 l0 b2 l2 boab vdda vssa switches_nand4
XGBSUM bb0 bb2 bsumb vdda vssa switches_nand2

* select complements
XIAPB sela_p apb0 vdda vssa switches_inv
XIAMB sela_m amb0 vdda vssa switches_inv
XIBPB selb_p bpb0 vdda vssa switches_inv
XIBMB selb_m bmb0 vdda vssa switches_inv

* decode outer switches from first-tap and second-tap inputs
XGIN s1 s2 inb vdda vssa switches_nand2
* The direct switch turns on one cell after the OTA output switches release (lb1) and one cell
* after the input switch releases (s1xb), not at the second taps, which on the drawn stage
* closed it after the comparator strobe and kept the interlock from ever resetting the
* comparators at the slow corners.
XGDIR sb1 lb1 s1xb dirb vdda vssa switches_nand3
XGARES1 b1 sb1 ares1 vdda vssa switches_nand2
XGARES2 b2 sb2 ares2 vdda vssa switches_nand2
XGARES ares1 ares2 aresb vdda vssa switches_nand2
XGBRES1 bb1 sb1 bres1 vdda vssa switches_nand2
XGBRES2 bb2 sb2 bres2 vdda vssa switches_nand2
XGBRES bres1 bres2 bresb vdda vssa switches_nand2
XGAP1 b1 sb1 sela_p apx1 vdda vssa switches_nand3
XGAP2 b2 sb2 sela_p apx2 vdda vssa switches_nand3
XGAP apx1 apx2 apon vdda vssa switches_nor2
XIAP apon apb vdda vssa switches_inv
XGAM1 b1 sb1 sela_m amx1 vdda vssa switches_nand3
XGAM2 b2 sb2 sela_m amx2 vdda vssa switches_nand3
XGAM amx1 amx2 amon vdda vssa switches_nor2
XIAM amon amb vdda vssa switches_inv
XGAZ1 b1 sb1 apb0 amb0 azx1 vdda vssa switches_nand4
XGAZ2 b2 sb2 apb0 amb0 azx2 vdda vssa switches_nand4
XGAZ azx1 azx2 azon vdda vssa switches_nor2
XIAZ azon azb vdda vssa switches_inv
XGBP1 bb1 sb1 selb_p bpx1 vdda vssa switches_nand3
XGBP2 bb2 sb2 selb_p bpx2 vdda vssa switches_nand3
XGBP bpx1 bpx2 bpon vdda vssa switches_nor2
XIBP bpon bpb vdda vssa switches_inv
XGBM1 bb1 sb1 selb_m bmx1 vdda vssa switches_nand3
XGBM2 bb2 sb2 selb_m bmx2 vdda vssa switches_nand3
XGBM bmx1 bmx2 bmon vdda vssa switches_nor2
XIBM bmon bmb vdda vssa switches_inv
XGBZ1 bb1 sb1 bpb0 bmb0 bzx1 vdda vssa switches_nand4
XGBZ2 bb2 sb2 bpb0 bmb0 bzx2 vdda vssa switches_nand4
XGBZ bzx1 bzx2 bzon vdda vssa switches_nor2
XIBZ bzon bzb vdda vssa switches_inv

* drive gates, sized to the two switches of each control; the res and DAC drivers are twice
* the others, because their off ramps on the drawn tracks ate most of the bank gap
XDRTIE tieb gn_tie gp_tie vdda vssa switches_drive
XDRAVCM avcmb gn_avcm gp_avcm vdda vssa switches_drive
XDRAOA aoab gn_aoa gp_aoa vdda vssa switches_drive
XDRASUM asumb gn_asum gp_asum vdda vssa switches_drive
XDRBVCM bvcmb gn_bvcm gp_bvcm vdda vssa switches_drive
XDRBOA boab gn_boa gp_boa vdda vssa switches_drive
XDRBSUM bsumb gn_bsum gp_bsum vdda vssa switches_drive
XDRARES aresb gn_ares gp_ares vdda vssa switches_drive wn=1.68 wp=3.36
XDRAP apb gn_ap gp_ap vdda vssa switches_drive wn=1.68 wp=3.36
XDRAM amb gn_am gp_am vdda vssa switches_drive wn=1.68 wp=3.36
XDRAZ azb gn_az gp_az vdda vssa switches_drive wn=1.68 wp=3.36
XDRBRES bresb gn_bres gp_bres vdda vssa switches_drive wn=1.68 wp=3.36
XDRBP bpb gn_bp gp_bp vdda vssa switches_drive wn=1.68 wp=3.36
XDRBM bmb gn_bm gp_bm vdda vssa switches_drive wn=1.68 wp=3.36
XDRBZ bzb gn_bz gp_bz vdda vssa switches_drive wn=1.68 wp=3.36
* input switch gates are about 0.9 pF, so a tapered chain
XIIN1 inb in1 vdda vssa switches_inv wn=0.84 wp=1.68
XIIN2 in1 in2 vdda vssa switches_inv wn=2.5 wp=5
XIIN3 in2 gn_in vdda vssa switches_inv wn=8 wp=16
XIIN4 in1 in3 vdda vssa switches_inv wn=0.84 wp=1.68
XIIN5 in3 in4 vdda vssa switches_inv wn=2.5 wp=5
XIIN6 in4 gp_in vdda vssa switches_inv wn=8 wp=16

* drive direct switch with slow off edges
* The NMOS gate falls and the PMOS gate rises through long-channel current limiters
* in about 4 to 6 ns on the drawn stage, so most channel charge drains into the OTA output and
* not into res. The schematic has no wiring on these lines and ramps faster.
XIDIR dirb diron vdda vssa switches_inv
XMDN1 gn_dir dirb vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMDN2 gn_dir dirb xdn vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* starved pull-down, sets the off ramp of the NMOS gate
* Sized for the drawn gate line, which carries about 100 fF of wiring besides its gates. At
* W = 0.42 the drawn ramp took 30 ns against 7 ns in the schematic, and the held copy was off
* by 9 mV. W = 3 with the PMOS limiter below sets the held copy's slope against the residue
* to about +0.5 mV/V at tt and -0.6 mV/V at ff_hot on the extraction.
XMDN3 xdn vdda vssa vssa sky130_fd_pr__nfet_01v8 L=6 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDP1 gp_dir diron vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDP2 gp_dir diron xdp vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
* starved pull-up, sets the off ramp of the PMOS gate, sized for the drawn line as above
XMDP3 xdp vssa vdda vdda sky130_fd_pr__pfet_01v8 L=0.9 W=1.9 nf=1 ad=0.55 as=0.55 pd=4.38 ps=4.38

* input switches, sized for the 150 ohm spread limit in ss_cold
* The PMOS half carries the switch near 0.9 to 1.0 V, where the NMOS is nearly off.
XSINP vinp resp gn_in gp_in vdda vssa switches_tg wn=40 wp=140
XSINN vinn resn gn_in gp_in vdda vssa switches_tg wn=40 wp=140

* OTA ties, at common mode, sized for 2 kohm up to vcm + 0.1 V in ss_cold
XSTIEP oap sump gn_tie gp_tie vdda vssa switches_tg wn=8 wp=10
XSTIEN oan sumn gn_tie gp_tie vdda vssa switches_tg wn=8 wp=10
* off copies, cross-coupled to the other output
* The source and drain metal of a switch between oa and a node on the summing node couples them
* by about 4 fF. The estimate sees it in parallel with CF and the level shift does not, so on
* the drawn stage the held copy came out about 3 % small. Each such switch (tie, aoa, boa and
* the direct switch) has a copy of its own size with its gates on the rails, wired to the other
* output, so only the common mode of oa reaches the node.
XSTIEXP oan sump vssa vdda vdda vssa switches_tg wn=8 wp=10
XSTIEXN oap sumn vssa vdda vdda vssa switches_tg wn=8 wp=10

* direct switches and their res-side dummies
XSDIRP oap resp gn_dir gp_dir vdda vssa switches_tg wn=5 wp=14
XSDIRN oan resn gn_dir gp_dir vdda vssa switches_tg wn=5 wp=14
* off copies of the direct switch, same size for the same metal
XSDIRXP resp oan vssa vdda vdda vssa switches_tg wn=5 wp=14
XSDIRXN resn oap vssa vdda vdda vssa switches_tg wn=5 wp=14
* dummies with both terminals on res, clocked in antiphase
* Sized in the stage, with the OTA driving oa, for zero charge left in the CLS bank at
* res = vcm -0.39 V per side; the switch-alone test with a resistive oa needed half this size.
* With the faster level-shift taps of the drawn stage they are 1.15 times that size, from cut
* residue runs at 0.70, 0.85, 1.0 and 1.15 times, where the held copy's error at +-0.78 V fell
* by about 2.5 mV (tt) and 3.5 mV (ff_hot) for every 0.15.
XMDUMNP resp gp_dir resp vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.72 nf=1 ad=1.08 as=1.08 pd=8.02 ps=8.02
XMDUMPP resp gn_dir resp vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8.5 nf=1 ad=2.47 as=2.47 pd=17.58 ps=17.58
XMDUMNN resn gp_dir resn vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.72 nf=1 ad=1.08 as=1.08 pd=8.02 ps=8.02
XMDUMPN resn gn_dir resn vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8.5 nf=1 ad=2.47 as=2.47 pd=17.58 ps=17.58

* bank A inner plate, common-mode switches
XSAVCMP cai_p vcm gn_avcm gp_avcm vdda vssa switches_tg wn=8 wp=10
XSAOAP cai_p oap gn_aoa gp_aoa vdda vssa switches_tg wn=8 wp=10
XSASUMP cai_p sump gn_asum gp_asum vdda vssa switches_tg wn=8 wp=10
XSAVCMN cai_n vcm gn_avcm gp_avcm vdda vssa switches_tg wn=8 wp=10
XSAOAN cai_n oan gn_aoa gp_aoa vdda vssa switches_tg wn=8 wp=10
* off copies of aoa, same size
XSAOAXP cai_p oan vssa vdda vdda vssa switches_tg wn=8 wp=10
XSAOAXN cai_n oap vssa vdda vdda vssa switches_tg wn=8 wp=10
XSASUMN cai_n sumn gn_asum gp_asum vdda vssa switches_tg wn=8 wp=10

* bank A outer plate, full signal range, 1.3 kohm worst in ss_cold near 0.92 V
XSARESP cao_p resp gn_ares gp_ares vdda vssa switches_tg wn=5 wp=14
XSAPP cao_p vrefp gn_ap gp_ap vdda vssa switches_tg wn=5 wp=14
XSAMP cao_p vrefn gn_am gp_am vdda vssa switches_tg wn=5 wp=14
XSAZP cao_p vcm gn_az gp_az vdda vssa switches_tg wn=8 wp=10
XSARESN cao_n resn gn_ares gp_ares vdda vssa switches_tg wn=5 wp=14
XSAPN cao_n vrefn gn_ap gp_ap vdda vssa switches_tg wn=5 wp=14
XSAMN cao_n vrefp gn_am gp_am vdda vssa switches_tg wn=5 wp=14
XSAZN cao_n vcm gn_az gp_az vdda vssa switches_tg wn=8 wp=10

* bank B inner plate
XSBVCMP cbi_p vcm gn_bvcm gp_bvcm vdda vssa switches_tg wn=8 wp=10
XSBOAP cbi_p oap gn_boa gp_boa vdda vssa switches_tg wn=8 wp=10
XSBSUMP cbi_p sump gn_bsum gp_bsum vdda vssa switches_tg wn=8 wp=10
XSBVCMN cbi_n vcm gn_bvcm gp_bvcm vdda vssa switches_tg wn=8 wp=10
XSBOAN cbi_n oan gn_boa gp_boa vdda vssa switches_tg wn=8 wp=10
* off copies of boa, same size
XSBOAXP cbi_p oan vssa vdda vdda vssa switches_tg wn=8 wp=10
XSBOAXN cbi_n oap vssa vdda vdda vssa switches_tg wn=8 wp=10
XSBSUMN cbi_n sumn gn_bsum gp_bsum vdda vssa switches_tg wn=8 wp=10

* bank B outer plate
XSBRESP cbo_p resp gn_bres gp_bres vdda vssa switches_tg wn=5 wp=14
XSBPP cbo_p vrefp gn_bp gp_bp vdda vssa switches_tg wn=5 wp=14
XSBMP cbo_p vrefn gn_bm gp_bm vdda vssa switches_tg wn=5 wp=14
XSBZP cbo_p vcm gn_bz gp_bz vdda vssa switches_tg wn=8 wp=10
XSBRESN cbo_n resn gn_bres gp_bres vdda vssa switches_tg wn=5 wp=14
XSBPN cbo_n vrefn gn_bp gp_bp vdda vssa switches_tg wn=5 wp=14
XSBMN cbo_n vrefp gn_bm gp_bm vdda vssa switches_tg wn=5 wp=14
XSBZN cbo_n vcm gn_bz gp_bz vdda vssa switches_tg wn=8 wp=10

* gate comparator clock
* A reset request waits until res is driven again: by the input switch in the sample cycle
* and by the direct switch in the estimate. Each term is enabled by its prompt phase, so the
* reset never starts on a switch that is about to open, and the request is delayed so that
* it falls after the prompt phases at the sample-to-estimate edge.
XDCC cclk cclk_d cclk_db vdda vssa switches_delay
XGDRI s0 gn_in drin vdda vssa switches_nand2
* Read the direct switch's gate through a buffer beside its driver, because the wire to the
* interlock added about 40 fF to the slow gate ramp. Minimum inverters load the line least.
XIDS1 gn_dir dir_senseb vdda vssa switches_inv
XIDS2 dir_senseb dir_sense vdda vssa switches_inv
XGDRD sb0 lb0 dir_sense drdir vdda vssa switches_nand3
XGDRV drin drdir driven vdda vssa switches_nand2
* Count res as driven only once the switch gate has been past mid-rail for a delay cell.
XDDRV driven driven_d driven_db vdda vssa switches_delay
XGUND driven driven_d undriven vdda vssa switches_nand2
XGREQ cclk_d undriven reqb vdda vssa switches_nor2
XGCMP reqb pd cmp0 vdda vssa switches_nor2
XICMP1 cmp0 cmp1 vdda vssa switches_inv wn=0.84 wp=1.68
XICMP2 cmp1 comp_clk vdda vssa switches_inv wn=2 wp=4

* generate CMFB phases
* Refresh only in the first half of a sample or level-shift clock, so that the CMFB never
* switches during an estimate, when the outputs sit up to 0.4 V from vcm.
* The clock is delayed past the phase inputs, which change just after its rising edge.
* Stop the clock here in power-down, because a running clock switching the delay cell and the
* phase gates drew most of the power-down current (4.2 of 4.5 uA at ff_hot). The gate inverts,
* so the delay cell's outputs are swapped.
XGCK clk pd clk_gb vdda vssa switches_nor2
XDCK clk_gb clk_db clk_d vdda vssa switches_delay
XIPD pd pdb vdda vssa switches_inv
XGSL s0 l0 slb vdda vssa switches_nor2
XISL slb sl vdda vssa switches_inv
XGT2 clk_d sl t2b vdda vssa switches_nand2
XIT2 t2b t2 vdda vssa switches_inv
XGRIN t2b pdb rin vdda vssa switches_nand2
XGAIN t2 pd ain vdda vssa switches_nor2
XGPR rin ad prb vdda vssa switches_nand2
XGPA ain rd pab vdda vssa switches_nand2
* feedback delays set the non-overlap gap
XDPR prb rd rdb vdda vssa switches_delay
XDPA pab ad adb vdda vssa switches_delay
XIPR1 prb pr1 vdda vssa switches_inv
XIPR2 pr1 pr2 vdda vssa switches_inv wn=0.84 wp=1.68
XIPR3 pr2 ph_r vdda vssa switches_inv wn=2 wp=4
XIPA1 pab pa1 vdda vssa switches_inv
XIPA2 pa1 pa2 vdda vssa switches_inv wn=0.84 wp=1.68
XIPA3 pa2 ph_a vdda vssa switches_inv wn=2 wp=4

.ends switches
