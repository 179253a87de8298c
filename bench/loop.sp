SOLACE loop bench: differential and common-mode loop gain of the stage in each phase
.include $ROOT/cells/wires.sp
.include $ROOT/bench/adc_board.sp

.csparam vdd_value={vdd}
Vdd vdda 0 {vdd}
Xboard vrefp vrefn vthp vthn 0 adc_board
Xbias pd vbn vbnc vbp vbpc vbcm vcm vdda 0 bias
Vpd pd 0 0

* input at mid-scale through 100 ohm per side
Vinp vin_p 0 {0.5*vdd}
Vinn vin_n 0 {0.5*vdd}
Rinp vin_p vinp 100
Rinn vin_n vinn 100

* static control levels, changed between analyses; clk low holds the CMFB in its amplify state
Vclk clk 0 0
Vsamp samp 0 {vdd}
Vlvl lvl 0 0
Vbank bank 0 0
Vcclk cclk 0 0
Vsela_p sela_p 0 0
Vsela_m sela_m 0 0
Vselb_p selb_p 0 0
Vselb_m selb_m 0 0

* the stage as in cls_stage, with the loops broken at the OTA inputs and at cmc
Xota ota_inp ota_inn oap oan cmc_ota vbn vbnc vbp vbpc vdda 0 ota
Xcmfb oap oan cmc vcm vbcm ph_a ph_r vdda 0 cmfb
Xswitches clk samp lvl bank sela_p sela_m selb_p selb_m cclk pd comp_clk ph_a ph_r
+ vinp vinn vrefp vrefn vcm resp resn sump sumn oap oan
+ cai_p cao_p cbi_p cbo_p cai_n cao_n cbi_n cbo_n vdda 0 switches
Xcaps cai_p cao_p cbi_p cbo_p sump resp cai_n cao_n cbi_n cbo_n sumn resn 0 caparray
Xwires_stage sump sumn oap oan resp resn cmc ph_a ph_r vcm 0 wires_stage
Xwires_caps cai_p cao_p cbi_p cbo_p cai_n cao_n cbi_n cbo_n 0 wires_caparray
Xwires_top vbn vbnc vbp vbpc vbcm vcm vthp vthn comp_clk d_hi d_lo 0 wires_top
Xcomp_hi resp resn vthp vthn comp_clk d_hi d_hi_b vdda 0 comparator
Xcomp_lo resp resn vthn vthp comp_clk d_lo d_lo_b vdda 0 comparator

* injection sources: differential at the summing nodes, common mode at cmc
Vbreak_p ota_inn sump dc 0 ac 0
Vbreak_n ota_inp sumn dc 0 ac 0
Vbreak_cm cmc_ota cmc dc 0 ac 0

* operating point only: 1 Gohm paths give the floating summing nodes and cmc the DC
* level that the switched loops hold, and are open at every frequency that is plotted
Rdc_p oap sump 1G
Rdc_n oan sumn 1G
Ecm cmc_dc 0 vol='v(vbcm) + 0.5*(v(oap)+v(oan)) - v(vcm)'
Rdc_cm cmc_dc cmc 1G

* open-loop gain: a second OTA with its own CMFB, outputs held apart by a DC offset in an
* inductive feedback path that is closed at DC and open at the 1 Hz where the gain is read
Xbias_gain pd gvbn gvbnc gvbp gvbpc gvbcm gvcm vdda 0 bias
Xota_gain ginp ginn goutp goutn gcmc gvbn gvbnc gvbp gvbpc vdda 0 ota
Xcmfb_gain goutp goutn gcmc gvcm gvbcm ph_a_gain ph_r_gain vdda 0 cmfb
Vph_a_gain ph_a_gain 0 {vdd}
Vph_r_gain ph_r_gain 0 0
Cload_p goutp 0 1.6p
Cload_n goutn 0 1.6p
Lfb_p goutp gfbp 1G
Lfb_n goutn gfbn 1G
Cfb_p gfbp 0 1
Cfb_n gfbn 0 1
Voffset_p gfbp goffp dc 0
Voffset_n gfbn goffn dc 0
Vtest_p ginn goffp dc 0 ac 0.5
Vtest_n ginp goffn dc 0 ac -0.5
Egcm gcmc_dc 0 vol='v(gvbcm) + 0.5*(v(goutp)+v(goutn)) - v(gvcm)'
Rgcm gcmc_dc gcmc 1G

.control
set num_threads=1
let half = vdd_value / 2
echo "# phase d dm_pm cm_pm dm_ugf_hz" > loop.dat

* phase 0 sample, 1 estimate, 2 level shift
foreach phase 0 1 2
  foreach decision 1 0 -1
    if $phase = 0
      alter @vsamp[dc] = $&vdd_value
      alter @vlvl[dc] = 0
    else
      alter @vsamp[dc] = 0
      if $phase = 2
        alter @vlvl[dc] = $&vdd_value
      else
        alter @vlvl[dc] = 0
      end
    end
    if $decision = 1
      alter @vselb_p[dc] = $&vdd_value
      alter @vselb_m[dc] = 0
    end
    if $decision = 0
      alter @vselb_p[dc] = 0
      alter @vselb_m[dc] = 0
    end
    if $decision = -1
      alter @vselb_p[dc] = 0
      alter @vselb_m[dc] = $&vdd_value
    end

    alter @vbreak_p[acmag] = 0.5
    alter @vbreak_n[acmag] = 0.5
    alter @vbreak_n[acphase] = 180
    alter @vbreak_cm[acmag] = 0
    ac dec 20 1k 10G
    let loop_dm = -(v(sump) - v(sumn)) / (v(ota_inn) - v(ota_inp))
    let loop_dm_db = db(loop_dm)
    let loop_dm_phase = 180 / pi * cph(loop_dm)
    meas ac dm_ugf when loop_dm_db=0 fall=1
    meas ac dm_phase find loop_dm_phase at=$&dm_ugf
    let dm_pm = 180 + dm_phase
    set dm_margin = $&dm_pm
    set dm_crossover = $&dm_ugf

    alter @vbreak_p[acmag] = 0
    alter @vbreak_n[acmag] = 0
    alter @vbreak_cm[acmag] = 1
    ac dec 20 1k 10G
    let loop_cm = -v(cmc) / v(cmc_ota)
    let loop_cm_db = db(loop_cm)
    let loop_cm_phase = 180 / pi * cph(loop_cm)
    meas ac cm_ugf when loop_cm_db=0 fall=1
    meas ac cm_phase find loop_cm_phase at=$&cm_ugf
    let cm_pm = 180 + cm_phase
    echo "$phase $decision $dm_margin $&cm_pm $dm_crossover" >> loop.dat
  end
end

* open-loop gain at the output common mode and at +-0.4 V per side
alter @vbreak_cm[acmag] = 0
foreach swing 0 0.4 -0.4
  alter @voffset_p[dc] = $swing
  let negative = -$swing
  alter @voffset_n[dc] = $&negative
  ac dec 10 1 10
  let gain = (v(goutp) - v(goutn)) / (v(ginn) - v(ginp))
  let gain_db = db(gain)
  meas ac gain_low find gain_db at=1
  echo "gain $swing $&gain_low" >> loop.dat
end
.endc
.end
