* Kaumix bench networks: the macro's surroundings, shared by the benches (a bench .includes this).
* They are the bench's, outside the macro: ideal sources and the off-chip parts are allowed here.
*
* rfnet: 50 ohm differential RF source (two antiphase EMF halves, given by the bench, each behind
*   25 ohm) through the off-chip lumped L-match (series L with Q = 30 a side, shunt C at the pins)
*   and the kit's bondpad with an estimated pad capacitance (the kit's bondpad model is empty).
*   Ports: EMF+ EMF- pin+ pin-. L-match values: lm (each half's series L), cm (each pin's shunt C),
*   designed for the macro's input at 900 MHz, 485 - j157 ohm differential with its pads (536 ohm || 107 fF;
*   .ac of the schematic at tt): Q = sqrt(536/50 - 1) = 3.1, 27.5 nH in all, 0.92 pF across the pins.
.param frf=900e6 lm=13.8n cm=1.84p cpad=80f
.subckt rfnet ep en pp pn
rsp ep a_p 25
rsn en a_n 25
lmp a_p b_p {lm}
lmn a_n b_n {lm}
* series loss of the Q = 30 inductor at 900 MHz
rlp b_p pp {2*3.14159265*frf*lm/30}
rln b_n pn {2*3.14159265*frf*lm/30}
cmp pp 0 {cm}
cmn pn 0 {cm}
xpadp pp bondpad
xpadn pn bondpad
* estimated pad capacitance (80 um pad on TopMetal2 over substrate)
cpp pp 0 {cpad}
cpn pn 0 {cpad}
.ends rfnet
*
* lonet: 50 ohm differential LO source (EMF halves behind 25 ohm each) and the pads.
.subckt lonet ep en pp pn
rsp ep pp 25
rsn en pn 25
xpadp pp bondpad
xpadn pn bondpad
cpp pp 0 {cpad}
cpn pn 0 {cpad}
.ends lonet
*
* ifload: the next stage, 400 ohm differential with 2 pF from each side to VSS.
.subckt ifload p n
rl p n 400
cp p 0 2p
cn n 0 2p
.ends ifload
