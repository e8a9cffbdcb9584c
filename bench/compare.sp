* compare: output P1dB of the core with its RF-coupled active bias (linearizer) against the same core
* with a plain resistive bias (resbias), in one stepped-power transient as in p1db. Both sides are the
* leaf blocks instantiated here (schematic), each with its own biasgen, lo_in, ifbuf, networks and
* load, fed by the same EMFs; TRIM code 8 on both.
* Figures (kaumix.post compare): op1db_gain_db (active minus resistive), gain_delta_db (small-signal,
* lowest step), iq_delta_pct (quiescent core current, the quad's collector currents, over the
* last two IF periods of the lowest step), and each side's figures.
.include networks.inc
.param code=8 plo=0 pstart=-24 pstep=2 tstep=60n tramp=1n
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param alo={sqrt(1e-3*pow(10,plo/10)*400)/2}
vcc vcc 0 {vdd}
vt3 t3 0 {vlogic*b3}
vt2 t2 0 {vlogic*b2}
vt1 t1 0 {vlogic*b1}
vt0 t0 0 {vlogic*b0}
ven ten 0 {vlogic}
brfp rfe_p 0 v={sqrt(1e-3*pow(10, (pstart + pstep*max(0, floor(time/tstep) - 1 + min(1, (time - floor(time/tstep)*tstep)/tramp)))/10)*400)/2*sin(2*3.14159265358979*900e6*time)}
erfn rfe_n 0 rfe_p 0 -1
vlop loe_p 0 dc 0 sin(0 {alo} 1e9)
vlon loe_n 0 dc 0 sin(0 {-alo} 1e9)

* active bias side
iref_act 0 iref_act 20u
rt3_act t3 trim3_act 1k
rt2_act t2 trim2_act 1k
rt1_act t1 trim1_act 1k
rt0_act t0 trim0_act 1k
rtst_act 0 test_act 1k
rsense_act sense_act 0 25k
ren_act ten en_act 1k
xrf_act rfe_p rfe_n rfp_act rfn_act rfnet
xlo_act loe_p loe_n lop_act lon_act lonet
xif_act ifp_act ifn_act ifload
xact_gm rfp_act rfn_act bp_act bn_act cp_act cn_act 0 gm_stage
xact_lin va_act vsnk_act vcq_act bp_act bn_act sc_act test_act 0 linearizer
xact_quad cp_act cn_act lobp_act lobn_act vbq_act qp_act qn_act rc_act vccg_act 0 quad
xact_lo lop_act lon_act lobp_act lobn_act 0 lo_in
xact_bias iref_act trim3_act trim2_act trim1_act trim0_act test_act sense_act en_act rc_act va_act vsnk_act
+ vcq_act vbq_act vbuf_act sc_act vccg_act vcc 0 biasgen
xact_buf qp_act qn_act ifp_act ifn_act vbuf_act vccg_act 0 ifbuf
* the operating point starts from the on state (the power control's loop through VCQ has a second,
* off solution that Newton can drift to in the cold)
.nodeset v(xact_bias.offg)=0 v(xact_bias.offb)=0 v(xact_bias.onh)={vdd} v(xact_bias.prx)=0
+ v(xact_bias.vccb)={vdd}

* resistive bias side: the same but for resbias in place of the linearizer
iref_res 0 iref_res 20u
rt3_res t3 trim3_res 1k
rt2_res t2 trim2_res 1k
rt1_res t1 trim1_res 1k
rt0_res t0 trim0_res 1k
rtst_res 0 test_res 1k
rsense_res sense_res 0 25k
ren_res ten en_res 1k
xrf_res rfe_p rfe_n rfp_res rfn_res rfnet
xlo_res loe_p loe_n lop_res lon_res lonet
xif_res ifp_res ifn_res ifload
xres_gm rfp_res rfn_res bp_res bn_res cp_res cn_res 0 gm_stage
xres_rb va_res vsnk_res vcq_res bp_res bn_res 0 resbias
xres_quad cp_res cn_res lobp_res lobn_res vbq_res qp_res qn_res rc_res vccg_res 0 quad
xres_lo lop_res lon_res lobp_res lobn_res 0 lo_in
xres_bias iref_res trim3_res trim2_res trim1_res trim0_res test_res sense_res en_res rc_res va_res vsnk_res
+ vcq_res vbq_res vbuf_res sc_res vccg_res vcc 0 biasgen
xres_buf qp_res qn_res ifp_res ifn_res vbuf_res vccg_res 0 ifbuf
* the operating point starts from the on state (the power control's loop through VCQ has a second,
* off solution that Newton can drift to in the cold)
.nodeset v(xres_bias.offg)=0 v(xres_bias.offb)=0 v(xres_bias.onh)={vdd} v(xres_bias.prx)=0
+ v(xres_bias.vccb)={vdd}

.save v(ifp_act) v(ifn_act) v(ifp_res) v(ifn_res)
+ @q.xact_quad.xq1.qnpn13g2[ic] @q.xact_quad.xq2.qnpn13g2[ic] @q.xact_quad.xq3.qnpn13g2[ic] @q.xact_quad.xq4.qnpn13g2[ic]
+ @q.xres_quad.xq1.qnpn13g2[ic] @q.xres_quad.xq2.qnpn13g2[ic] @q.xres_quad.xq3.qnpn13g2[ic] @q.xres_quad.xq4.qnpn13g2[ic]
.control
tran 20p 780n 0 20p
write compare.raw
.endc
