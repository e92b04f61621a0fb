* cmfb: the common-mode loop's sensing over each output's full swing, on aegna_core
* The core's outputs are tied to its inputs through 1 TH in series with +-d, so the loop holds a
* DC differential output of 2d while the common-mode loop stays closed. A 1 V AC source on vcm
* between bias and core stirs the common mode; the sensing gain is |v(cmc) / output common mode|,
* the common-mode loop's own transfer from the outputs to its actuator line, at 200 Hz and 1 kHz.
* Printed for d = 0, +-100, +-200, +-250 mV, with the spread over d and the output common mode's
* DC shift from its value at d = 0.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 abstol=1e-15 itl1=1000 rshunt=1e17

Vdd vdd 0 {vdd}
Iref iref 0 25n
Rref iref 0 1G
Cref iref 0 2p
Vpd pdd 0 0
Vpdb pdbd 0 {vdd}
Rpd pdd pd 1k
Rpdb pdbd pd_b 1k
xbias iref pd pd_b vbp vbpc vbn vbnc vbcm vcmb vdd 0 aegna_bias
xcore gpc gnc outp outn vcmc vbp vbpc vbnc vbcm pd pd_b vdd 0 aegna_core
Vxc vcmc vcmb dc 0 ac 1
Vdp outp tp dc 0
Vdn outn tn dc 0
Lfp tp gpc 1e12
Lfn tn gnc 1e12
CLp outp 0 2p
CLn outn 0 2p
XCfp outp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCfn outn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

.control
set num_threads=1
let gmin200 = 1e9
let gmax200 = 0
let gmin1k = 1e9
let gmax1k = 0
let cm0 = 0
let cmshift = 0
foreach d 0 0.1 -0.1 0.2 -0.2 0.25 -0.25
  alter vdp dc = $d
  alter vdn dc = -$d
  op
  let tmp = (v(outp) + v(outn)) / 2
  set cms = "$&tmp"
  setplot const
  let cmdc = $cms
  if $d = 0
    let cm0 = cmdc
  end
  let dcm = abs(cmdc - cm0)
  if dcm > cmshift
    let cmshift = dcm
  end
  ac lin 1 200 200
  let tmp = abs(v(xcore.cmc) / ((v(outp) + v(outn)) / 2))
  set gs = "$&tmp"
  ac lin 1 1k 1k
  let tmp = abs(v(xcore.cmc) / ((v(outp) + v(outn)) / 2))
  set gk = "$&tmp"
  setplot const
  let g200 = $gs
  let g1k = $gk
  if g200 < gmin200
    let gmin200 = g200
  end
  if g200 > gmax200
    let gmax200 = g200
  end
  if g1k < gmin1k
    let gmin1k = g1k
  end
  if g1k > gmax1k
    let gmax1k = g1k
  end
end
let s200 = 100 * (gmax200 / gmin200 - 1)
let s1k = 100 * (gmax1k / gmin1k - 1)
let shift = 1000 * cmshift
echo sense_gain_200hz_min = $&gmin200
echo sense_gain_1khz_min = $&gmin1k
echo sense_spread_200hz_pct = $&s200
echo sense_spread_1khz_pct = $&s1k
echo cm_shift_mv = $&shift
.endc
.end
