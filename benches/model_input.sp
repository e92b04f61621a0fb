* model_input: aegna_input seen from g in READY (cin_ff, cf_ff, cp_ff, r0_tohm)
* g and o sit at vcm from aegna_bias through 0 V meters, e at the electrodes' 0.3 V.
* At 100 Hz R1 is negligible beside Cin, so the currents into the three meters from a
* 1 V swing of g give Cin (to e), Cf with CA and CB in series (to o) and the rest at g.
* R1 comes from the same admittance to e at 10 kHz, and r0 is the pseudo-resistor's small-signal value, from a 1 uHz swing of o.
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 itl1=1000 rshunt=1e17

Vdd vdd 0 {vdd}
Iref iref 0 25n
Rref iref 0 1G
Cref iref 0 2p
Vpd pd 0 0
Vpdb pd_b 0 {vdd}
Vrst rst 0 0
Vrstb rst_b 0 {vdd}
xbias iref pd pd_b vbp vbpc vbn vbnc vbcm vcm vdd 0 aegna_bias

* g, o at vcm; e at the electrodes' level
Eg g1 0 vcm 0 1
Vg g g1 dc 0 ac 1
Eo o1 0 vcm 0 1
Vo o o1 dc 0 ac 0
Vecm e1 0 0.3
Ve e e1 dc 0 ac 0
x1 e g o vcm vbn pd rst rst_b vdd 0 aegna_input

.control
set num_threads=1
op
let vcm_v = v(vcm)
echo vcm_v $&vcm_v > model_input.txt

* capacitances, g swung
ac lin 1 100 100
let w = 2*pi*100
let ctot = imag(-i(vg))/w
let cin = imag(i(ve))/w
let cf = imag(i(vo))/w
echo ctot $&ctot >> model_input.txt
echo cin $&cin >> model_input.txt
echo cf $&cf >> model_input.txt

* R1 in series with Cin: the admittance from g to e at 10 kHz
ac lin 1 10k 10k
let r1re = real(i(ve))
let r1im = imag(i(ve))
echo r1re $&r1re >> model_input.txt
echo r1im $&r1im >> model_input.txt

* pseudo-resistance, o swung: the capacitors are open at 1 uHz beside TOhm
alter @vg[acmag] = 0
alter @vo[acmag] = 1
ac lin 1 1u 1u
let ytr = real(i(vg))
echo ytr $&ytr >> model_input.txt
.endc
.end
