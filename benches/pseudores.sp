* pseudores: aegna_input feedback element (pseudo-resistor M1-M2 with its
* level shifter, and the reset switch M5), seen from g.
*
* DUT X1: the whole aegna_input as netlisted by xschem from
* xschem/aegna_input.sch; e held at vcm through 100 kOhm; o driven; g driven
* through rg (1 Ohm), or left free (rg = 1e30) for the operating point of g
* (R5, R13) and for .noise.
* vps: a bench bias standing for aegna_bias: a pfet_01v8_lvt 0.42/8 diode
* (the mirror master of M4) fed with 1 nA.
*
* Figures (V = V(g) - V(o), I = current into g):
*   r0_tohm      small-signal R at V = 0 (real part of the admittance at g
*                at 1 uHz, o held)
*   r_p300_tohm  V/I at V = +300 mV;  r_m300_tohm  V/I at V = -300 mV
*   i_p300_pa    I at +300 mV;        i_m300_pa    I at -300 mV
*   gshift_mv    offset of g from the mean of o at which the current into g,
*                averaged over one 100 Hz cycle of a 250 mV sine on o, is
*                zero; the middle node m is put at its own periodic balance
*                (zero drift per cycle) for each offset; offsets swept,
*                zero crossing interpolated
*   gshift_abs_mv  its magnitude (the project's row pseudo_shift, second review case 1)
*   ron_kohm     reset switch closed (rst = vdd), g = o = vcm, +-1 mV
*   vgo_op_mv    V(g) - V(o) of the free DUT at the operating point
*   vsh_mv       level shift V(vgp) - V(m) at the operating point
*   ils_na       current from vdd into the DUT (the follower current)
*   vn_fb_uvrms  input-referred noise, 1 Hz to 1 kHz, of M1..M5 (R1 left
*                out), both sides together (x sqrt 2), from .noise
*   vn_r1_uvrms  the same for R1, one side
*
* Corners from the sign-off configuration: tt 1.0 V 27 C; ss_cold 0.9 V 0 C; ff_hot 1.1 V 70 C.
* vcm = vdd/2 (0.45 V at 0.9 V, 0.5 V at 1.0 V).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vcm={vdd/2} amp=0.25 dd=0 mic={vdd/2+0.07} rsel=0 rg=1

.option gmin=1e-15 abstol=1e-18 chgtol=1e-23 reltol=1e-4 method=gear
* aegna_input and the kit models come from the sign-off tool (listed cell); the corner
* sets vdd and the temperature.

* bench bias and DUT on separate supplies, so that the DUT current is seen alone
vddb vddb 0 {vdd}
vdd1 vdd1 0 {vdd}

* bench bias for vps
XMB vps vps vddb vddb sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
ibias vps 0 1n

* reset command through 1 kOhm, rst = rsel*vdd, rst_b its complement
vrst rst0 0 {rsel*vdd}
vrstb rstb0 0 {(1-rsel)*vdd}
rrst rst0 rst 1k noisy=0
rrstb rstb0 rst_b 1k noisy=0

* DUT X1
vecm ecm 0 dc {vcm} ac 1
re ecm e 100k noisy=0
vg gs 0 dc {vcm+dd} ac 1
rg gs g {rg} noisy=0
vo o 0 dc {vcm} sin({vcm} {amp} 100)
X1 e g o vps rst rst_b vdd1 0 aegna_input
.ic v(x1.m)={mic}
* start Newton near the balance of the fA nodes
.nodeset v(x1.m)={vcm} v(g)={vcm}

.control
set num_threads=1

* ---- g free: operating point of g, and noise (input: the source behind
* the 100 kOhm on e; output: g)
alterparam rg=1e30
reset
op
let vcmv = v(o)
set vcms = "$&vcmv"
let vddv = 2*vcmv
set vdds = "$&vddv"
* a Newton failure falls back to a transient op that leaves m and g
* unsettled; at a valid balance m is within 50 mV of g
if abs(v(x1.m) - v(g)) < 0.05
  let vgo = (v(g) - v(o))*1000
  echo "vgo_op_mv = $&vgo"
  noise v(g) vecm dec 20 1 1k 1
  setplot noise2
  let nfb2 = inoise_total.m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.x1.xm4.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.x1.xm5.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.x1.xm6.msky130_fd_pr__pfet_01v8_lvt^2
  let vnfb = sqrt(2*nfb2)*1e6
  let vnr1 = sqrt(abs(inoise_total^2 - nfb2))*1e6
  echo "vn_fb_uvrms = $&vnfb"
  echo "vn_r1_uvrms = $&vnr1"
else
  echo "free-g operating point not solved: vgo_op_mv and noise not measured"
end
alterparam rg=1
reset

* ---- driven DUT X1 at rest
op
if abs(v(x1.m) - v(g)) < 0.05
  let vsh = (v(x1.vgp) - v(x1.m))*1000
  echo "vsh_mv = $&vsh"
  let ils = -i(vdd1)*1e9
  echo "ils_na = $&ils"
  set opok = 1
else
  echo "operating point of X1 not solved: DC figures not measured"
  set opok = 0
end

if $opok > 0
* ---- small-signal R at V = 0: real part of the admittance at g at 1 uHz
* (the capacitors are lossless; at 1 uHz they are open beside TOhm, so the
* real part is the DC conductance, free of the Newton current tolerance)
ac lin 1 1u 1u
let yg = -i(vg)
let r0 = 1/real(yg)/1e12
echo "r0_tohm = $&r0"

* ---- DC: +-300 mV
let vlo = $vcms - 0.3
let vhi = $vcms + 0.3
dc vg $&vlo $&vhi 0.3
let ig = -i(vg)
let ip = ig[2]*1e12
let im = ig[0]*1e12
let rp = 0.3/ig[2]/1e12
let rm = -0.3/ig[0]/1e12
echo "r_p300_tohm = $&rp"
echo "r_m300_tohm = $&rm"
echo "i_p300_pa = $&ip"
echo "i_m300_pa = $&im"
end

* ---- reset switch on-resistance
alterparam rsel=1
reset
let vlo = $vcms - 0.001
let vhi = $vcms + 0.001
dc vg $&vlo $&vhi 0.001
let ig = -i(vg)
let ron = 0.002/(ig[2] - ig[0])/1000
echo "ron_kohm = $&ron"
alterparam rsel=0
reset

* ---- gshift: cycle-averaged current into g against the offset of g.
* For each offset, m is started at two levels, its drift over the second
* cycle is interpolated to zero, and the current into g is averaged over
* the second cycle of a third run started at that balance. A point counts
* only if all three runs reach 20 ms.
set dls = ( -0.2 -0.1 -0.05 -0.02 0 0.02 0.05 0.1 0.2 )
set dok = ( )
set iok = ( )
foreach dv $dls
  set ptok = 1
  alterparam dd=$dv
  let ma0 = $vcms + $dv + 0.05
  let ma1 = $vcms + $dv + 0.10
  set ma0s = "$&ma0"
  set ma1s = "$&ma1"
  alterparam mic=$ma0s
  reset
  tran 10u 20m
  let tend = time[length(time)-1]
  if tend < 0.01999
    set ptok = 0
    set f0s = 0
  else
    meas tran m1a find v(x1.m) at=10m
    meas tran m1b find v(x1.m) at=20m
    let f0 = m1b - m1a
    set f0s = "$&f0"
  end
  alterparam mic=$ma1s
  reset
  tran 10u 20m
  let tend = time[length(time)-1]
  set msols = $ma1s
  if tend < 0.01999
    set ptok = 0
  else
    meas tran m2a find v(x1.m) at=10m
    meas tran m2b find v(x1.m) at=20m
    let f1 = m2b - m2a
    if f1 <> $f0s
      let msol = $ma1s - f1*($ma1s - $ma0s)/(f1 - $f0s)
    else
      let msol = $ma1s
    end
    if msol < 0.05
      let msol = 0.05
    end
    if msol > $vdds
      let msol = $vdds
    end
    set msols = "$&msol"
  end
  alterparam mic=$msols
  reset
  tran 10u 20m
  let tend = time[length(time)-1]
  if tend < 0.01999
    set ptok = 0
  end
  if $ptok > 0
    meas tran m3a find v(x1.m) at=10m
    meas tran m3b find v(x1.m) at=20m
    meas tran iav avg i(vg) from=10m to=20m
    let iavf = -iav*1e15
    let f3 = (m3b - m3a)*1e6
    set dok = ( $dok $dv )
    set iok = ( $iok $&iavf )
    echo "gshift point: offset $dv V, m start $msols V, m drift $&f3 uV/cycle, mean current into g $&iavf fA"
  else
    echo "gshift point: offset $dv V not measured (a run stopped before 20 ms)"
  end
end

* zero crossing of the mean current, the one nearest to zero offset
let np = 0
foreach dv $dok
  let np = np + 1
end
let dvec = vector(np)
let ivec = vector(np)
let k = 0
foreach dv $dok
  let dvec[k] = $dv
  let k = k + 1
end
let k = 0
foreach iv $iok
  let ivec[k] = $iv
  let k = k + 1
end
let best = 1e9
let gsh = 0
let found = 0
let k = 0
while k < np - 1
  if ivec[k]*ivec[k+1] <= 0
    if ivec[k] <> ivec[k+1]
      let z = dvec[k] - ivec[k]*(dvec[k+1] - dvec[k])/(ivec[k+1] - ivec[k])
      if abs(z) < best
        let best = abs(z)
        let gsh = z*1000
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found > 0
  echo "gshift_mv = $&gsh"
  let gsha = abs(gsh)
  echo "gshift_abs_mv = $&gsha"
else
  echo "gshift: no zero crossing of the mean current among the measured offsets"
end
.endc
.end
