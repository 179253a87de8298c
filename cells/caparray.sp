* Stage capacitor array
.subckt caparray cai_p cao_p cbi_p cbo_p cfi_p cfo_p cai_n cao_n cbi_n cbo_n cfi_n cfo_n vssa

* Unit cell is 11.03 um square, 250 fF at the kit's 2 fF/um2 with its 0.15 um edge bias.
* Terminal c0 is the capm top plate and takes the inner plate. Terminal c1 is the met3
* bottom plate and takes the outer plate, which carries the substrate parasitic.
*
* Placement, p half left and n half right, D = dummy
*
*   D  D  D  D  D  D  D  D
*   D  A  B  F  A  B  F  D
*   D  F  A  B  F  A  B  D
*   D  B  A  F  B  A  F  D
*   D  F  B  A  F  B  A  D
*   D  D  D  D  D  D  D  D
*
* Each half is point-symmetric about its own centre, so every bank of a side shares
* one centroid and linear gradients cancel in the bank ratios.

* bank A side p, 4 x 250 fF
XCAP1 cai_p cao_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCAP2 cai_p cao_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCAP3 cai_p cao_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCAP4 cai_p cao_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

* bank B side p
XCBP1 cbi_p cbo_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCBP2 cbi_p cbo_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCBP3 cbi_p cbo_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCBP4 cbi_p cbo_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

* bank F side p
XCFP1 cfi_p cfo_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCFP2 cfi_p cfo_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCFP3 cfi_p cfo_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCFP4 cfi_p cfo_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

* bank A side n
XCAN1 cai_n cao_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCAN2 cai_n cao_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCAN3 cai_n cao_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCAN4 cai_n cao_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

* bank B side n
XCBN1 cbi_n cbo_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCBN2 cbi_n cbo_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCBN3 cbi_n cbo_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCBN4 cbi_n cbo_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

* bank F side n
XCFN1 cfi_n cfo_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCFN2 cfi_n cfo_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCFN3 cfi_n cfo_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCFN4 cfi_n cfo_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

* dummy ring, both plates on vssa
XDUM1 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM2 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM3 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM4 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM5 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM6 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM7 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM8 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM9 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM10 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM11 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM12 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM13 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM14 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM15 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM16 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM17 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM18 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM19 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM20 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM21 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM22 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM23 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XDUM24 vssa vssa sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

.ends caparray
