* noise: SSB noise figure of the macro, an ESTIMATE from .noise (ngspice has no periodic noise
* analysis, and its devices are silent in transient). The quad bases are held at DC through 25 ohm
* halves (lo_in out) at the balanced point and at the fully switched point (300 mV differential);
* at each, .noise gives the output noise density at the IF pins at 900 MHz and .ac the gain from the
* RF EMF. kaumix.post noise combines them (see kaumix/noise.py) into nf_ssb_est_db.
* A lone rppd is checked against 4kTR first: the kit's poly resistors must make noise here.
.include networks.inc
.include held.inc
.include ../spice/kaumix.spice
* differential RF EMF of 1 V (ac): vrf drives half, the bench's ideal 1:1 balun the other half
vrf rfe_p 0 dc 0 ac 0.5
ebal rfe_n 0 rfe_p 0 -1
* the lone rppd of the noise check, fed by a current source
irn 0 rn dc 1u ac 1
xrn rn 0 0 rppd w=1e-6 l=10e-6 m=1 b=0
.control
op
let rppd_r = v(rn)/1e-6
print rppd_r
noise v(rn) irn lin 1 1e6 1e6
let rppd_onoise = onoise_spectrum
print rppd_onoise
setplot op1
let vq = v(vbq)
alter vholdp dc = vq
alter vholdn dc = vq
op
print v(lobp) v(lobn)
noise v(ifp,ifn) vrf lin 1 900e6 900e6
let onoise_bal = onoise_spectrum
print onoise_bal
ac lin 1 900e6 900e6
let gain_bal = vm(ifp,ifn)
print gain_bal
setplot op1
alter vholdp dc = vq + 0.15
alter vholdn dc = vq - 0.15
op
print v(lobp) v(lobn)
noise v(ifp,ifn) vrf lin 1 900e6 900e6
let onoise_sw = onoise_spectrum
print onoise_sw
ac lin 1 900e6 900e6
let gain_sw = vm(ifp,ifn)
print gain_sw
.endc
