SOLACE switch conductance bench: worst on-conductance of each transmission gate over its range

* gates on the rails, 5 mV across each pair
.param dv=5m
.csparam dv={dv}

* pairs as drawn
.subckt cond_lvt a b vdda vssa wn=8 wp=10
XMN a vdda b vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a vssa b vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cond_lvt

.subckt cond_svt a b vdda vssa wn=1 wp=1
XMN a vdda b vssa sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a vssa b vdda sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cond_svt

Vdd vdda 0 {vdd}

* bias for the real vbcm
Vpd pd 0 0
Xbias pd vbn vbnc vbp vbpc vbcm vcm vdda 0 bias

* sweep from 0 to 1 across every range at once
Vs s 0 0

* CMFB, former standard-Vt pairs: top plate over vcm +-0.4 V, bottom plate over vbcm +-0.1 V
Ba_cmfb_old_top a_cmfb_old_top 0 V={vdd/2-0.4}+0.8*v(s)
Vd_cmfb_old_top b_cmfb_old_top a_cmfb_old_top {dv}
X_cmfb_old_top a_cmfb_old_top b_cmfb_old_top vdda 0 cond_svt wn=1 wp=1
Ba_cmfb_old_bottom a_cmfb_old_bottom 0 V=v(vbcm)-0.1+0.2*v(s)
Vd_cmfb_old_bottom b_cmfb_old_bottom a_cmfb_old_bottom {dv}
X_cmfb_old_bottom a_cmfb_old_bottom b_cmfb_old_bottom vdda 0 cond_svt wn=1 wp=1

* CMFB, low-Vt pairs as in cells/cmfb.sp
Ba_cmfb_top a_cmfb_top 0 V={vdd/2-0.4}+0.8*v(s)
Vd_cmfb_top b_cmfb_top a_cmfb_top {dv}
X_cmfb_top a_cmfb_top b_cmfb_top vdda 0 cond_lvt wn=1 wp=4
Ba_cmfb_bottom a_cmfb_bottom 0 V=v(vbcm)-0.1+0.2*v(s)
Vd_cmfb_bottom b_cmfb_bottom a_cmfb_bottom {dv}
X_cmfb_bottom a_cmfb_bottom b_cmfb_bottom vdda 0 cond_lvt wn=1 wp=4

* input switch over 0.455 to 1.255 V
Ba_input a_input 0 V=0.455+0.8*v(s)
Vd_input b_input a_input {dv}
X_input a_input b_input vdda 0 cond_lvt wn=40 wp=140

* switches near vcm, over vcm +-0.1 V
Ba_tie a_tie 0 V={vdd/2-0.1}+0.2*v(s)
Vd_tie b_tie a_tie {dv}
X_tie a_tie b_tie vdda 0 cond_lvt wn=8 wp=10
Ba_sum a_sum 0 V={vdd/2-0.1}+0.2*v(s)
Vd_sum b_sum a_sum {dv}
X_sum a_sum b_sum vdda 0 cond_lvt wn=8 wp=10
Ba_inner_vcm a_inner_vcm 0 V={vdd/2-0.1}+0.2*v(s)
Vd_inner_vcm b_inner_vcm a_inner_vcm {dv}
X_inner_vcm a_inner_vcm b_inner_vcm vdda 0 cond_lvt wn=8 wp=10
Ba_outer_vcm a_outer_vcm 0 V={vdd/2-0.1}+0.2*v(s)
Vd_outer_vcm b_outer_vcm a_outer_vcm {dv}
X_outer_vcm a_outer_vcm b_outer_vcm vdda 0 cond_lvt wn=8 wp=10

* switches on the OTA output or res, over vcm +-0.4 V
Ba_oa a_oa 0 V={vdd/2-0.4}+0.8*v(s)
Vd_oa b_oa a_oa {dv}
X_oa a_oa b_oa vdda 0 cond_lvt wn=8 wp=10
Ba_res a_res 0 V={vdd/2-0.4}+0.8*v(s)
Vd_res b_res a_res {dv}
X_res a_res b_res vdda 0 cond_lvt wn=5 wp=14
Ba_direct a_direct 0 V={vdd/2-0.4}+0.8*v(s)
Vd_direct b_direct a_direct {dv}
X_direct a_direct b_direct vdda 0 cond_lvt wn=5 wp=14

* DAC switches, between vrefn and vrefp at vdda/2 -+0.2 V
Ba_dac a_dac 0 V={vdd/2-0.2}+0.4*v(s)
Vd_dac b_dac a_dac {dv}
X_dac a_dac b_dac vdda 0 cond_lvt wn=5 wp=14

* The bias and the comparators have no switch that conducts near mid-rail.

.control
set num_threads=1
dc Vs 0 1 0.005
let bias = v(vbcm)
let vbcm_op = bias[0]
echo "vbcm_v = $&vbcm_op"

* report each pair's lowest conductance and the node voltage where it falls
foreach name cmfb_old_top cmfb_old_bottom cmfb_top cmfb_bottom input tie sum inner_vcm outer_vcm oa res direct dac
  let g = abs(i(vd_$name)) / dv * 1e6
  let node = v(a_$name) + dv / 2
  let k = 0
  let worst = g[0]
  let at = node[0]
  while k < length(g)
    if g[k] < worst
      let worst = g[k]
      let at = node[k]
    end
    let k = k + 1
  end
  echo "$name = $&worst"
  echo "{$name}_at_v = $&at"
end
.endc
.end
