# CLS stage layout

The CLS stage is drawn in Magic from one Tcl script, `cls_stage.tcl`, which sources one file a block (`caparray.tcl`, `switches.tcl`, `ota.tcl` and `cmfb.tcl`) and then `assembly.tcl`, which places the blocks and wires them into the top cell `cls_stage`. Every device is placed from the PDK's own generators (`sky130::sky130_fd_pr__cap_mim_m3_1` and the `nfet_01v8`, `pfet_01v8` and low-Vt MOS generators), and every wire is drawn at coordinates that the script states or computes from the placement it states. The OTA and the CMFB share the row builder in `rows.tcl`.

## Stage

The switch network lies at the bottom, upside down, so that its channel of signal switches faces the capacitor array just above it. The OTA sits above the array and the CMFB, upside down too, above the OTA. All of them are centred on the axis of the signal switches, and every wire between blocks is drawn for side p and mirrored for side n, except the feeds of the CMFB and the vdda feed of the OTA.

The signal wiring is kept in three groups, with vssa shields wherever two groups would run side by side:

| Group | Nets | Why |
|---|---|---|
| summing node | sump, cai, cbi (and their n twins) | an inner plate is part of the summing node whenever its bank holds, so a coupling from it moves the residue by Cc·ΔV/CF |
| oa | oap, oan | oa moves by the whole residue between the estimate and the end of the level shift, so any coupling to the other groups acts as a capacitor that is in circuit in one phase and not the other |
| res | resp, cao, cbo, vinp (and their n twins) | res and the outer plates float in series with the CLS bank during the level shift |

Nets within the res group may couple to each other, because the outer plate of the bank that holds is driven by its reference. The nets of the summing-node group are shielded from each other as well, because the CLS bank's inner plate moves against the summing node by the estimate's error. The drivers' inputs of the reference switches, which carry the decisions, span the mirror image of their own stretch of the signal channel as well, so that both sides couple to them equally and what reaches the signal nets from them is common mode. Every other net of the channel ends at its last pin, because wiring on a gate line slows its edge.

| Wire | Path |
|---|---|
| plates, res, sump, sumn | metal4 up from the join of the net's two tracks in the signal channel to a metal3 level each between the switch network and the array, across to the array's bus, which is extended down to meet it |
| plate levels | from the switch network up: cai, vssa, cbi, vssa, sump, vssa, then resp, cao, cbo; the summing-node levels are stacked so that no riser or bus crosses another one's level |
| sump, sumn to the OTA | the CF inner bus (cfi) in the middle of the array extended up past its top, then metal3 to the OTA's input column |
| oap, oan | metal4 up from the join of its tracks, metal5 across the res levels over a vssa plate on metal4, on up beside the array on metal5, metal3 to the OTA's output column, on through the OTA to the top, and metal4 down into the plate of the CMFB's sense capacitor |
| cmc | metal4 from both OTA columns to the CMFB's port on the axis |
| vssa | the array's middle vssa bus down to the rail at the top edge of the switch network, with the vssa levels tied to it and to the plates under oa, the OTA from the top of the array's tap ring, the CMFB from the OTA's columns |
| vdda | the OTA from the vdda track of the signal channel at the left, the CMFB from the OTA's columns |
| vcm | metal4 from the vcm track beside the array up to the CMFB |
| ph_a, ph_r | metal5 from the left edge of the switch network up outside the stage to the CMFB, with a vssa line between them |

The phases of the CMFB leave the switch network at its left edge, since every other way out of it crosses the tracks of the signal channel or the plates' wires.

The ports of `cls_stage` are labelled on metal in the top cell.

| Port | Where |
|---|---|
| clk, samp, lvl, bank, sela_p, sela_m, selb_p, selb_m, cclk, pd, comp_clk, vinp, vrefp, vrefn, vcm | metal3 track of the switch network at the left edge |
| vinn | metal3 track of the switch network at the right edge |
| resp, resn | metal3 level of res, at its riser |
| vdda, vssa | metal2 straps of the switch network at the left edge, labelled at the bottom |
| vbn, vbnc, vbp, vbpc | metal3 columns of the OTA, brought up to the top edge |
| vbcm | metal3 column of the CMFB, brought up to the top edge |

## OTA and CMFB

Each block has a table at the top of its file with every device of its netlist (name, type, drain, gate, source, W, L, fingers and half), and a list of rows that says which devices share a row and in what order. The half is p for the devices of side p, n for their twins and c for the shared ones. A row item `{A share}` places that share of A's fingers as one generator instance, and `{A B share}` interleaves A and B in units of two fingers, or of one where the count is odd. The n half is the mirror image of the p half.

The OTA's output columns are the outermost, with a vssa column between them and the input columns, so that the summing nodes and the outputs never run side by side.

In the OTA the input pair, the PMOS sources and the NMOS sinks are interleaved, and each takes two rows, the second starting with the other half, so that both halves share one centroid. The sinks are drawn as single fingers, with the two fingers of each vbn sink in the middle of the cmc sinks. From the left, a sink row holds the cmc sinks of sides p, n and p, the vbn sinks of sides p and n, then the cmc sinks of sides n, p and n, and the other row swaps the halves. Each row is then its own mirror image, and each pair of sinks shares one centroid over the two rows. The input cascodes sit beside the input pair in both of its rows, so that dinp and dinn stay within the pair's rows and their innermost columns. The tail is split into four equal instances at the ends of the input rows, and the other cascodes of each side sit at the ends of their rows.

The input pair's gate buses run side by side across the pair, and in each row one of them lies next to the input cascodes' gate bus on vdda. The summing nodes therefore couple 5.2 fF to each other and about 11.5 fF each to vdda in the extraction.

Every MOS unit faces up, with its gate contacts on top. Above a row run its gate buses on metal2, below it the buses of its sources and drains. Twin nets of the two halves share a bus level where they do not overlap, and otherwise take two levels next to each other in an order that alternates from row to row. Each net that leaves a row rises on a metal3 column in a zone at the side of its half, and shared nets have a column on both sides. A tap ring surrounds each region of one type, with a tap strip between its rows, and is tied to vssa or vdda where that supply's bus crosses it.

The CMFB has a row of PMOS switches above a row of NMOS switches, each PMOS switch above the NMOS switch of its transmission gate, with the phase inverters in the middle. Its four MIM capacitors lie in a row beyond the switches, with the sense capacitors in the middle, and are reached by metal3 levels and metal4 risers.

To change a size, edit the table and run `make layout`, then LVS (see below). A finger width must be a whole number of hundredths of a um, and a share must give a whole number of fingers; the script stops with an error otherwise. The script also stops if the OTA grows too wide for the space beside the vcm wire that rises past it, or the CMFB too wide for the OTA's columns that rise beside it. It reports the room that is left, which you can read in the log: at the sizes of the current netlists the OTA can widen by 117.8 um and the CMFB by 14.2 um. Their heights are not bounded, and the stage grows taller with them.

The ports of each block are given in its own frame below. The CMFB is placed upside down in the stage, so that its capacitors face the OTA.

| Port | OTA | CMFB |
|---|---|---|
| inp, inn | metal3 columns, bottom edge | |
| outp, outn | metal3 columns, both edges | metal4 from the sense capacitors' plates, top edge |
| cmc | metal3 columns, top edge | metal4 on the axis, top edge |
| vbn, vbnc, vbp, vbpc | metal3 columns, top edge | |
| vcm, vbcm, ph_a, ph_r | | metal3 columns, bottom edge |
| vdda, vssa | metal3 columns, both edges | metal3 columns, bottom edge |

## Capacitor array

The array holds 48 MIM units of 11.03 um square (250 fF), each its own instance, in 8 columns and 6 rows. The 4 x 6 core holds banks A, B and F of both sides, with the p half on the left and the n half on the right. Each half is point-symmetric about its own centre, and the n half is the mirror image of the p half. A ring of dummies, with both plates on vssa, surrounds the core.

The MIM top plate (capm, terminal c0) is the inner plate and the metal3 bottom plate (c1) the outer plate. Each unit takes its inner plate up on a metal4 stub to the channel above it, and its outer plate down from its contact strip to the channel below it. A channel of eleven metal3 tracks thus holds the inner tracks of the row below, each between vssa shields, and above them the outer tracks of the row above, so that no stub crosses a track of the other plate. The inner tracks run inward to their buses in the middle of the array, and the outer tracks outward to their buses at the edge of their half. A metal4 vssa strip fills every gap between two units of a row, because a unit's outer contact strip faces the next unit's inner plate across it. A tap ring ties the substrate to vssa.

The wiring between the two plates of each bank is that of the units themselves (4 x 11.4 fF) and is equal for A, B and F to 0.05 fF. The coupling from the inner plates of one bank to the outer plates of another is at most 0.12 fF.

| Port | Where |
|---|---|
| cao_p, cbo_p, cfo_p | metal4 buses at the left edge, labelled at the bottom |
| cao_n, cbo_n, cfo_n | metal4 buses at the right edge, labelled at the bottom |
| cai_p, cbi_p, cfi_p, cfi_n, cbi_n, cai_n | metal4 buses in the middle, in that order from the left with vssa buses between them, labelled at the bottom |
| vssa | outer metal4 bus at the left edge, joined to the other vssa buses by the vssa tracks and to the tap ring |

Note that the tracks keep 1.3 um from the bottom plates, because the MIM rules ask 1.2 um (KLayout deck) and 1.34 um from capm (Magic) to unrelated metal3.

## Switch network

Every transistor is drawn alone by its generator and faces a routing channel. A row pair is an NMOS row, a channel and a PMOS row. NMOS pins rise into the channel on metal2 and PMOS pins come down on metal4, so the two never meet, and each net of a channel gets one metal3 track, assigned first fit from the left. Nets that span two channels rise on metal4 in a zone at the left edge that holds no device. The supplies reach every row on metal1 rails over tap strips, and two metal2 straps at the left edge join the rails of all rows.

| Row pair | Contents |
|---|---|
| 0 | p-half signal switches, gate drivers, n-half signal switches as the mirror image of the p half |
| 1 | first half of the decode, delay and clock logic, in the order of the schematic |
| 2 | the rest of the logic |

The signal switches of each half are placed from the outer edge in: the input switch, the reference and common-mode switches of the outer plates, the res dummies, the res switches of the outer plates, the direct switch and its off copy, then the switches of oa with their off copies, and the switches of the summing node and the inner plates. Each switch's terminals are listed so that its left one faces its left neighbour's, so that the pins of the res group, of oa and of the summing-node group lie in three stretches of the row that barely overlap.

In channel 0 every signal net has two tracks: one next to the NMOS row for its NMOS pins and one next to the PMOS row for its PMOS pins. The pins of a switch's two terminals therefore never run side by side across the gate tracks in between, which gave about 6 fF between them. The two tracks of a net are joined on metal4 in a gap of the row, one gap for each group, where no pin comes near, and the stage's risers go on up from these joins. The tracks next to each row are, from the row outward: vssa, oa, vssa, the two crossing tracks of oa, vssa, cai, vssa, cbi, vssa, sump, vssa, then resp, cao, cbo and vinp, and vssa. vssa joins lie on both sides of oa's join and between those of the summing-node group. The other nets of channel 0 lie in between, and the direct switch's gate lines (gn_dir, gp_dir) keep the tracks on both sides of their own free.

Every switch that joins oa to a node of the summing-node group or to res (tie, aoa, boa and the direct switch) has an off copy beside it: the same device, with its gates on the rails, between the same node and the other half's oa. The source and drain metal inside a switch couples its terminals by 3 to 4 fF, which no shield reaches, and the copy adds the same coupling to the other output, so only the common mode of oa reaches the node. The copies of the p half meet oan on a crossing track of their own (oan_x), and those of the n half meet oap on oap_x. Each crossing track runs on past the axis to the end of its net's own track nearest the axis and is joined to it there on metal4.

Devices shorter than 0.26 um are drawn as separate single-finger devices, because the generator puts the gate contacts of such fingers on alternate ends. Longer devices are drawn with all their fingers in one generator instance. Every finger width is a whole number of hundredths of a um, because the generator rounds other widths down. Each row has a tap strip under its rail and a second one between the devices and the channel, and tap ribs join the two at both ends of each half of the signal switches, so that a guard ring surrounds each group of analog devices.

Every size is taken from the instance tables at the top of `switches.tcl`, which follow `cells/switches.sp`. A change of size there must be made in both files, and LVS will report any difference.

The ports that other blocks meet at the edge leave on their metal3 track at the left edge, except vinn, which leaves at the right edge. The nets that only the stage joins (res, sum, oa and the plates of both halves) end at their last pin and are labelled on their NMOS-side track. vdda and vssa are labelled on their straps.

## Running it

Build the GDS of every block and of the stage under `build/layout/` (about 20 s):

```
make layout
```

Draw the stage picture, `layout/cls_stage.png`. This needs ImageMagick (Debian package `imagemagick`), which converts the PPM that `plot.tcl` writes:

```
make plot
```

Run DRC (the PDK's KLayout deck and Magic's full rules), LVS against the stage netlist and capacitance extraction of the stage, and write its extracted netlist to `build/extracted/cls_stage.spice`:

```
signoff run signoff/cls_stage.toml --only drc,lvs,pex
signoff extract signoff/cls_stage.toml cls_stage
```

The configuration lists `cls_stage` alone, with the stage netlist and the netlists of its four blocks as its schematic. A whole `signoff run signoff/cls_stage.toml` also runs the stage's own testbench (`bench/stage.sp`) on the extraction at every corner and judges the stage's residue row. To check a block alone, use a configuration of kind analog that lists it with `layout = "build/layout/{cell}.gds"` and `schematic = "cells/{cell}.sp"`.

## Results

These figures come from the clean-clone run of commit 92a501a (`make layout`, and the DRC, LVS and extraction of `signoff run signoff/cls_stage.toml`), and from `signoff run -j 2 --only drc,lvs` of that commit's layout on a configuration of kind analog that lists the four blocks. In the clean-clone run, while the converter's simulations ran, DRC of the stage took 29 s, its extraction 41 s and its LVS 42 s. The LVS column gives the numbers of devices and nets that netgen reports for both netlists.

| Block | Size | Devices | DRC | LVS |
|---|---|---|---|---|
| caparray | 147.72 x 139.58 um (20,619 um2) | 48 MIM units | no violation | match, 19 devices and 13 nets |
| switches | 378.59 x 170.95 um (64,719 um2) | 574 MOS, drawn as 633 generator instances | no violation | match, 608 devices and 261 nets |
| ota | 73.27 x 103.37 um (7,574 um2) | 15 MOS, 164 fingers | no violation | match, 26 devices and 18 nets |
| cmfb | 43.84 x 38.71 um (1,697 um2) | 20 MOS, 16 of them low-Vt switches, 4 MIM | no violation | match, 33 devices and 15 nets |
| cls_stage | 387.99 x 483.40 um (187,554 um2) | see the extraction | no violation | match, 644 devices and 280 nets |

The wiring capacitance that Magic extracts (capacitance only) is 12,686 fF in the stage. Between the groups, and between the banks, it is:

| Coupling, side p (side n within 0.2 fF) | fF |
|---|---|
| sump to oap, to oan | 5.25, 5.09 |
| cai_p to oap, to oan | 4.87, 5.13 |
| cbi_p to oap, to oan | 4.93, 5.14 |
| resp to oap, to oan | 3.54, 3.84 |
| resp to vinp | 30.46 |
| oap to oan | 35.97 |
| inner plate of A, B, F to its own outer plate (sump to resp for F) | 46.07, 46.07, 46.10 |
| any inner plate or sump to another bank's outer plate or to res | at most 0.14 |
| sump to cai_p, sump to cbi_p, cai_p to cbi_p | 6.81, 7.59, 2.84 |
| oap to an outer plate | at most 0.11 |

What the summing node and the hold bank's inner plate see of the differential output is the difference of their couplings to oap and oan, at most 0.35 fF, against 4.5 fF to oap alone before the off copies.

Almost all of what remains between oa and the other groups, and between res and the input, lies inside the switches that join them: the source and drain stripes of a switch's own fingers (local interconnect and metal1 along every finger, and metal1 on to their bars) couple by 0.13 to 0.2 fF per um of width. With everything else of the switch network stripped, the stripes of one 8/10 um switch (tie, aoa, boa) couple its terminals by 3.9 fF, those of the 5/14 um direct switch by 2.8 fF and those of the input switch by about 30 fF.

The off copies cancel these couplings for the differential signal. The residue rows on this extraction, at every corner and in the 30 mismatch samples, are in the Results of the top-level README. The runs below were made on the extraction of commit 081955c, before the switch network's timing and the CMFB's switches were changed, with the residue testbench of that commit (`signoff sim signoff/solace.toml residue --corner CORNERS --samples 0`). They chose the width of the direct switch's NMOS limiter (XMDN3), which is at its final width of 3 um in the first two rows and at 2 um in the others. The first-cycle error is taken after its offset is removed (at most 0.78 mV), and the held-copy error is the second cycle's (at most 2.3 mV). The 30 mismatch samples were not run.

| Corner | XMDN3 W | error_mv | hold_error_mv | offset_mv |
|---|---|---|---|---|
| tt | 3 um | 0.234 | 1.569 | -0.572 |
| ff_hot | 3 um | 0.116 | 1.482 | -0.685 |
| tt | 2 um | 0.203 | 1.429 | -0.573 |
| ff_hot | 2 um | 0.130 | 3.214 | -0.684 |
| ss_cold | 2 um | 3.246 | 26.847 | -0.482 |
| ss_hot | 2 um | 11.386 | 29.675 | -0.475 |

Before the off copies, with the gate-line limiters at W = 0.42 um, the extraction gave 0.622 mV and 30.65 mV at typical, and the first extraction of the stage 4.9 mV and 69.8 mV.

Runs of the residue deck of the same commit, cut after its first two inputs (-0.79 and -0.45 V, r1 = -0.78 and -0.10 V) set the widths of the direct switch's current limiters on the drawn stage. They are not sign-off figures. The held-copy error at typical, without its offset, was:

| XMDN3 W, XMDP3 W (um) | NMOS gate fall, PMOS gate rise, 90 to 10 % (ns) | r1 = -0.78 V | r1 = -0.10 V |
|---|---|---|---|
| 0.42, 0.42 | 29.8, 20.0 | 8.94 mV | 1.23 mV |
| 0.97, 0.72 | | 4.87 mV | 0.81 mV |
| 1.5, 1.0 | | 2.60 mV | 0.63 mV |
| 1.5, 0.42 | | 0.39 mV | 0.42 mV |
| 2.0, 1.9 | 6.7, 6.2 | 1.88 mV | 0.70 mV |
| 2.5, 0.42 | 5.3, 19.1 | -2.82 mV | -0.55 mV |
| 2.5, 1.0 | 5.5, 10.1 | -0.98 mV | 0.36 mV |
| 2.5, 1.5 | | 0.44 mV | 0.52 mV |
| 3.0, 1.9 | 4.9, 6.2 | 0.18 mV | 0.55 mV |
| schematic, 0.42, 0.42 | 6.7, 5.4 | | |

The error falls as the NMOS gate falls faster and rises as the PMOS gate rises faster, so it depends on the order of the two edges as much as on their speed. At 2 and 1.9 um the drawn lines have the ramps and the 1.7 ns lag between their mid-points that the schematic has at the old widths, and the slope of the held-copy error against r1 is that of the schematic (-1.7 mV/V at tt). At ff_hot that gave -4.0 mV/V and a held-copy error of 3.21 mV. The same cut runs at ff_hot gave -1.2 mV/V at 2.5 and 1.5 um and -0.6 mV/V at 3 and 1.9 um, against +0.1 and +0.5 mV/V at tt. The widths in use are 3 and 1.9 um.

Earlier runs of the deck with couplings edited out of the extracted netlist by hand, on the layout before the off copies, showed where the held-copy error came from:

| Netlist | First-cycle error | Held-copy error |
|---|---|---|
| first extraction, every coupling between the groups taken out, bank wiring set to 84 fF each | 0.31 mV | 8.96 mV |
| the same, and every wire on gn_dir and gp_dir taken out | 0.13 mV | 1.08 mV |
| the same as the first row, with the stripes of the oa switches (3.3 fF each) and of the direct and input switches (2.8 and 30 fF) put back | 0.59 mV | 24.07 mV |
| the same layout before the gate lines were shortened, every wire of the switch network's own nets taken out | 0.33 mV | 21.60 mV |
| the same layout at ss_hot, as extracted | 1.40 mV | 30.64 mV |
| the same, the OTA's devices and the wiring of its inner nets replaced by its schematic | 1.91 mV | 32.02 mV |
| the same as extracted, the 45 couplings between the signal groups taken out | 1.86 mV | 11.43 mV |
| the same as extracted, every wire on the switch network's gate lines (gn_*, gp_*) taken out | 1.58 mV | 25.20 mV |
| the same as extracted, every wire on gn_dir and gp_dir taken out | 2.73 mV | 26.33 mV |
| the same as extracted, every wire on the delay cells' inner nodes and the delayed clocks taken out | 0.89 mV | 26.68 mV |
| the same as extracted, every wire on the switch network's other logic and driver nets taken out | 0.74 mV | 28.28 mV |
| the same as extracted, every wire of the switch network's own nets taken out | 0.28 mV | 20.26 mV |
| the same as extracted, every wire taken out | 0.014 mV | 2.27 mV |

The main nets are given below.

| Net | Total, p / n | To vssa, p / n | Largest other coupling |
|---|---|---|---|
| sump / sumn | 239.0 / 238.6 fF | 123.9 / 124.2 fF | 46.1 fF to res |
| oap / oan | 308.2 / 302.9 fF | 125.3 / 125.8 fF | 36.0 fF to the other output |
| resp / resn | 281.5 / 280.7 fF | 95.3 / 95.4 fF | 46.1 fF to the summing node |
| cmc | 98.1 fF | 23.9 fF | 14.1 fF to each output |
| cai | 196.3 / 195.9 fF | 112.4 / 112.5 fF | 46.1 fF to cao |
| cao | 224.8 / 224.2 fF | 75.4 / 75.4 fF | 52.7 fF to cbo |
| cbi | 199.6 / 199.2 fF | 117.2 / 117.3 fF | 46.1 fF to cbo |
| cbo | 215.5 / 214.8 fF | 48.0 / 48.2 fF | 52.7 fF to cao |
| gn_dir, gp_dir | 97.2, 83.6 fF | 24.5, 22.6 fF | 12.0 fF from gn_dir to gn_ares, 12.4 fF from gp_dir to gp_bz |

## Limitations

The crossing tracks doubled the wiring on each output when they were added (from 144 to 283 fF, and from 61 to 120 fF to vssa), because each of them has a track next to both rows and runs across the whole middle of the channel.

The direct switch's gate lines run the width of the signal switches between the two direct switches and their dummies, and carry 97 fF (gn_dir) and 84 fF (gp_dir) of wiring besides the gates they drive. The interlock reads gn_dir through a buffer beside the driver, which took 43 fF off it. The current limiters are sized for this load, so the schematic, which has no wiring on these lines, ramps faster than the drawn stage, and its held copy does not stand for the drawn stage's.

The couplings inside the switches that join res to the input (input switch) are the metal of the switch's own fingers and cannot be shielded, and the input switch has no off copy. The summing node's capacitance to vssa grew from 67 to 117 fF with the shields, and that of each inner plate from about 60 to 105 fF, which lowers the feedback factor by about 3 %.

The bias ports vbn, vbnc, vbp, vbpc and vbcm are labelled at the top edge of the stage, and the others at the edges of the switch network. The phases of the CMFB and their vssa line run on metal5 in the 9.4 um to the left of the switch network, so the ports at its left edge are reached under them, on metal4 or below. vdda reaches the OTA and the CMFB over one metal4 riser of 0.3 um from a metal3 track of 0.44 um, since the signal channel's vdda track is the nearest supply. ph_a and ph_r are neighbouring tracks in channel 2 of the switch network and couple by 42.8 fF.
