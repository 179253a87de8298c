* Board-side references and thresholds
.subckt adc_board vrefp vrefn vthp vthn vssa

* references through 10 ohm with 10 nF off-chip
Vrefp vrefp_src vssa {0.5*vdd+0.4}
Vrefn vrefn_src vssa {0.5*vdd-0.4}
Rrefp vrefp_src vrefp 10
Rrefn vrefn_src vrefn 10
Crefp vrefp vssa 10n
Crefn vrefn vssa 10n

* thresholds through 1 kohm with 10 nF off-chip
Vthp vthp_src vssa {0.5*vdd+0.1}
Vthn vthn_src vssa {0.5*vdd-0.1}
Rthp vthp_src vthp 1k
Rthn vthn_src vthn 1k
Cthp vthp vssa 10n
Cthn vthn vssa 10n
.ends adc_board
