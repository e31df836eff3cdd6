* kpex resistance netlist of the small core's strap view
.SUBCKT straps rfin rfin_dt rfin_db vdd vdd_esd vdd_clamp vss vss_esd vss_clamp
Rext_1 rfin rfin_dt 0.02
Rext_7 rfin_dt rfin_db 0.01
Rext_2 vdd_esd \$12 0.03
Rext_3 \$12 vdd_clamp 0.04
Rext_4 \$12 vdd 0.5
Rext_5 vss_clamp vss 0.03
Rext_6 vss_esd vss 0.06
.ENDS straps
