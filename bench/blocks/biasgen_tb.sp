* biasgen block bench: DC outputs at trim codes 0, 8, 15; sense and TEST; bleed over VCC; IREF absent
* run: tools/blocksim bench/blocks/biasgen_tb.sp tt   (corner header, vdd and vlogic come from blocksim)
.include $ROOT/build/netlist/biasgen.spice
.option method=gear reltol=1e-4

* supply; the block's own supply current is read on Vib
Vvcc vcc 0 {vdd}
Vib vcc vccb 0

* IREF: the bench's 20 uA reference, pushed into the pin
Iiref 0 iref 20u

* TRIM3..0 and TEST: 0 or vlogic through 1 kohm; bit values b3..b0, bt are 0/1 (altered below)
Vlg vlg 0 {vlogic}
Vb3 b3 0 1
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vbt bt 0 0
Bt3 t3s 0 V = v(vlg)*v(b3)
Bt2 t2s 0 V = v(vlg)*v(b2)
Bt1 t1s 0 V = v(vlg)*v(b1)
Bt0 t0s 0 V = v(vlg)*v(b0)
Btt tts 0 V = v(vlg)*v(bt)
R3 t3s trim3 1k
R2 t2s trim2 1k
R1 t1s trim1 1k
R0 t0s trim0 1k
Rtt tts test 1k

* SENSE into the tester's 25.0 kohm
Rsense sense 0 25k

* RC: RCM 150 ohm rppd from VCC and a 4 mA sink standing in for the core; the block's RC current on Vrc
XRCM vcc rcn 0 rppd w=10e-6 l=5.5e-6 m=1 b=0
Icore rcn 0 4m
Vrc rcn rc 0
* a copy of RB1 (rppd 1u x 12u) to read the VBQ divider current out of the RC current
XRcal cal1 0 0 rppd w=1e-6 l=12e-6 m=1 b=0
Vcal cal1 0 1

* the linearizer and Gm pair, one side each, as kit devices: VA -> 1.2 kohm rhigh -> node A (5 pF),
* Qc (Nx=1, collector on VCQ, 100 uA sink on VSNK), 100 ohm ballast, Qgm (Nx=4) over 40 ohm Re,
* Qgm collectors held at the quad-emitter level 1.0 V by Vcp (its current is the core current)
XRfa va a1 0 rhigh w=1e-6 l=0.7e-6 m=1 b=0
XCba a1 0 cap_cmim w=58e-6 l=58e-6 m=1
XQca vcql a1 e1 0 npn13G2 Nx=1
Vska e1 s1 0
XMka s1 vsnk 0 0 sg13_hv_nmos w=10u l=2u ng=2 m=1
XRba e1 bp 0 rppd w=4e-6 l=1.28e-6 m=1 b=0
XQga cp bp ea 0 npn13G2 Nx=4
XRea ea 0 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
XRfb va a2 0 rhigh w=1e-6 l=0.7e-6 m=1 b=0
XCbb a2 0 cap_cmim w=58e-6 l=58e-6 m=1
XQcb vcql a2 e2 0 npn13G2 Nx=1
Vskb e2 s2 0
XMkb s2 vsnk 0 0 sg13_hv_nmos w=10u l=2u ng=2 m=1
XRbb e2 bn 0 rppd w=4e-6 l=1.28e-6 m=1 b=0
XQgb cp bn eb 0 npn13G2 Nx=4
XReb eb 0 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
Vcp cp 0 1.0
* VCQ's load is the two Qc collectors (0.2 mA), read on Vcq
Vcq vcq vcql 0

* VBQ: the quad's base currents
Ivbq vbq 0 10u
* VBUF: two ifbuf sinks from the outputs at 1.05 V
Vif ifo 0 1.05
XMba ifo vbuf 0 0 sg13_hv_nmos w=350u l=1u ng=35 m=1
XMbb ifo vbuf 0 0 sg13_hv_nmos w=350u l=1u ng=35 m=1

X1 iref trim3 trim2 trim1 trim0 test sense rc va vsnk vcq vbq vbuf vccb 0 biasgen

.control
set noaskquit
* numbers carried between operating points are kept as variables (set x = $&vec), since each op
* makes a new plot. The lv devices all have bulk at VSS and every node is >= 0, so the largest lv
* terminal-pair voltage is the highest voltage on any lv device's node.
set lvw = 0

* ---- trim codes 0, 8, 15 at the corner's vdd, TEST=0
foreach code 0 8 15
  if $code = 0
    alter vb3 dc=0
    alter vb2 dc=0
    alter vb1 dc=0
    alter vb0 dc=0
  end
  if $code = 8
    alter vb3 dc=1
    alter vb2 dc=0
    alter vb1 dc=0
    alter vb0 dc=0
  end
  if $code = 15
    alter vb3 dc=1
    alter vb2 dc=1
    alter vb1 dc=1
    alter vb0 dc=1
  end
  op
  let va_c$code = v(va)
  let vsnk_c$code = v(vsnk)
  let isnk_ua_c$code = 1e6*(i(vska)+i(vskb))/2
  let vcq_c$code = v(vcq)
  let icq_ma_c$code = 1e3*i(vcq)
  let vbq_c$code = v(vbq)
  let vbuf_c$code = v(vbuf)
  let ibuf_ma_c$code = -1e3*i(vif)/2
  let vrc_c$code = v(rc)
  let icore_ma_c$code = -1e3*i(vcp)
  let viref_c$code = v(iref)
  let vnsum_c$code = v(x1.nsum)
  let ivcc_ma_c$code = 1e3*i(vib)
  let vg_c$code = v(x1.vg)
  let vrq_c$code = v(x1.vrq)
  let vpt_c$code = v(x1.pt)
  print va_c$code vsnk_c$code isnk_ua_c$code vcq_c$code icq_ma_c$code vbq_c$code vbuf_c$code ibuf_ma_c$code
  print vrc_c$code icore_ma_c$code viref_c$code vnsum_c$code ivcc_ma_c$code vg_c$code vrq_c$code vpt_c$code
  let icore_now = -1e3*i(vcp)
  set ic$code = $&icore_now
  let lvn = vector(12)
  let lvn[0] = v(iref)
  let lvn[1] = v(x1.nsum)
  let lvn[2] = v(x1.nl0)
  let lvn[3] = v(x1.nl1)
  let lvn[4] = v(x1.nl2)
  let lvn[5] = v(x1.nl3)
  let lvn[6] = v(trim0)
  let lvn[7] = v(trim1)
  let lvn[8] = v(trim2)
  let lvn[9] = v(trim3)
  let lvn[10] = v(x1.ncb)
  let lvn[11] = v(x1.nu)
  let t = vecmax(lvn)
  if t > $lvw
    set lvw = $&t
  end
end
let code_step_pct = 100*($ic15 - $ic0)/$ic8/15
print code_step_pct

* ---- sense and TEST at code 8
alter vb3 dc=1
alter vb2 dc=0
alter vb1 dc=0
alter vb0 dc=0
alter vbt dc=1
op
let vsense_test1 = v(sense)
let isense_ua_test1 = 1e6*v(sense)/25e3
let icore_ma_test1 = -1e3*i(vcp)
let sense_ratio = icore_ma_test1*1e-3/(v(sense)/25e3)
let vtn_test1 = v(x1.tn)
let vtp_test1 = v(x1.tp)
let vncs_test1 = v(x1.ncs)
print vsense_test1 isense_ua_test1 icore_ma_test1 sense_ratio vtn_test1 vtp_test1 vncs_test1
set ict1 = $&icore_ma_test1
alter vbt dc=0
op
let vsense_test0 = v(sense)
let isense_na_test0 = 1e9*v(sense)/25e3
let icore_ma_test0 = -1e3*i(vcp)
let icore_shift_pct = 100*($ict1 - icore_ma_test0)/icore_ma_test0
print vsense_test0 isense_na_test0 icore_ma_test0 icore_shift_pct

* ---- bleed over the supply, code 8: the block's RC current less the VBQ divider's (RB1 copy)
let rcal = -1/i(vcal)
set rcal = $&rcal
foreach vs 30 33 36
  let vsv = $vs/10
  alter vvcc dc=$&vsv
  op
  let irc = i(vrc)
  let idiv = (v(rc)-v(vbq))/$rcal
  let ibleed_ma = 1e3*(irc-idiv)
  let vrc = v(rc)
  let vgd = v(x1.gd)
  let ivcc_ma = 1e3*i(vib)
  echo "ibleed_ma_at_$vs = $&ibleed_ma"
  echo "vrc_at_$vs = $&vrc"
  echo "vgd_at_$vs = $&vgd"
  echo "ivcc_ma_at_$vs = $&ivcc_ma"
end

* ---- lv stress at 3.6 V, code 15, TRIM at the corner's vlogic
alter vb3 dc=1
alter vb2 dc=1
alter vb1 dc=1
alter vb0 dc=1
op
let lvn = vector(12)
let lvn[0] = v(iref)
let lvn[1] = v(x1.nsum)
let lvn[2] = v(x1.nl0)
let lvn[3] = v(x1.nl1)
let lvn[4] = v(x1.nl2)
let lvn[5] = v(x1.nl3)
let lvn[6] = v(trim0)
let lvn[7] = v(trim1)
let lvn[8] = v(trim2)
let lvn[9] = v(trim3)
let lvn[10] = v(x1.ncb)
let lvn[11] = v(x1.nu)
let t = vecmax(lvn)
if t > $lvw
  set lvw = $&t
end
let lv_max_v = $lvw
* every hv node lies between VSS and VCC, so no hv pair exceeds VCC: the highest VCC run
let hv_max_v = v(vccb)
let vcq_3v6_c15 = v(vcq)
let va_3v6_c15 = v(va)
let vce_qcs_3v6 = v(vcq)-v(x1.nes)
let vce_qs_3v6 = v(x1.ncs)-v(x1.nse)
print lv_max_v hv_max_v vcq_3v6_c15 va_3v6_c15 vce_qcs_3v6 vce_qs_3v6

* ---- IREF absent at 3.6 V (core off: its stand-in sink off too), code 0 (reset value)
alter vb3 dc=0
alter vb2 dc=0
alter vb1 dc=0
alter vb0 dc=0
alter iiref dc=0
alter icore dc=0
op
let vrc_off = v(rc)
let vbq_off = v(vbq)
let va_off = v(va)
let vcq_off = v(vcq)
let vsnk_off = v(vsnk)
let vgd_off = v(x1.gd)
let irc_ma_off = 1e3*i(vrc)
let ivcc_ma_off = -1e3*i(vvcc)
print vrc_off vbq_off va_off vcq_off vsnk_off vgd_off irc_ma_off ivcc_ma_off
.endc
.end
