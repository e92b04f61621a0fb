* pseudores: aegna_input's feedback element (pseudo-resistor, gate drive, open T reset switch) seen from g
*
* g is driven from a source at vcm + dd through rg and a 0 V meter (vgm, current into the
* input network at g), or left free (rg = 1e30); o is driven (DC level, plus a 100 Hz sine of
* amplitude amp). vcm is a bench source at 0.45 V, the top of its window at 0.9 V, where the
* nfet reset switches are weakest. vbn is a copy of the bias block's 1/8 diode at iref/8.
* With wk = 1 the sources replay a wake from power-down instead (bias up at 0.1 ms, outputs
* at vcm by 0.2 ms, reset released at 0.59 ms).
*
* Figures (V = V(g) - V(o)):
*   vgo_op_mv        V at the operating point, g free, o at vcm
*   vgo_err10_mv     the same with o 10 mV above vcm (a common-mode error the core may leave)
*   i_drive_na       supply current of the input network (the gate drive)
*   i_vcm_pa         DC current drawn from vcm, o at vcm; i_vcm_swing_pa its cycle mean under
*                    a 250 mV, 100 Hz swing of o
*   vgp_o_mv         V(vgp) - V(o): the pseudo-resistor's gate against its mid node's DC level
*   r0_tohm          small-signal R of the pseudo-resistor at V = 0 (1 uHz transadmittance o to g)
*   r_sw_tohm        resistance from g to the open switch's middle node (self minus transadmittance)
*   ron_kohm         reset switch closed, g = o = vcm
*   i_sw_fa          worst current into g through the open switch over a 250 mV, 100 Hz swing
*                    of o (g at vcm, slow nodes balanced)
*   sw_shift_mv      i_sw_fa times r0_tohm
*   gshift_mv        offset of g from the mean of o at which the current into g, averaged over a
*                    100 Hz cycle of a 250 mV sine on o, is zero, with the slow nodes (m, vgp) at
*                    their periodic balance; gshift_abs_mv its magnitude (the row pseudo_shift)
*   i_p300_pa        current into g at V = +300 mV (trough of a 300 mV sine on o, slow nodes balanced)
*   i_m300_pa        the same at V = -300 mV (crest)
*   vn_fb_uvrms      .noise, input-referred 1 Hz to 1 kHz, every device of both sides but R1
*   vn_fb_est_uvrms  the same from 4kT (1/r0 + 1/r_sw), both sides: .noise of the kit's BSIM4
*                    devices at zero drain voltage in weak inversion, and of their junctions,
*                    falls well under this thermal floor
*   vn_r1_uvrms      R1 alone, one side
*   settle_ms        wake: time from the bias coming up until V(vgp) - V(o) stays within 5 mV of
*                    vgp_o_mv, within the reset phase
*   m_err_mv         wake: V(m) - V(g) at release; q_rel_fc the charge into g at release and
*                    inj_mv that charge on Cf plus CA, CB in series (249 fF)

.param vcm=0.45 amp=0 dd=0 oofs=0 rg=1 rsel=0 wk=0 mic=0.45 vic=0.45

.option gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear

* BENCH BIAS
vddb vddb 0 {vdd}
vdd1 vdd1 0 {vdd}
ibn vddb vbn dc 3.1n pwl(0 {3.1n*(1-wk)} 0.1m {3.1n*(1-wk)} 0.15m 3.1n)
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
+ sa=0 sb=0 sd=0 mult=1
vcms vcm 0 dc {vcm} pwl(0 {vcm*(1-wk)} 0.1m {vcm*(1-wk)} 0.15m {vcm})

* POWER-DOWN AND RESET COMMANDS THROUGH 1 kOHM
vpd pd0 0 dc 0 pwl(0 {wk*vdd} 0.1m {wk*vdd} 0.10001m 0)
rpd pd0 pd 1k noisy=0
vrst rst0 0 dc {rsel*vdd} pwl(0 {max(rsel,wk)*vdd} 0.59m {max(rsel,wk)*vdd} 0.59001m {rsel*vdd})
vrstb rstb0 0 dc {(1-rsel)*vdd} pwl(0 {(1-max(rsel,wk))*vdd} 0.59m {(1-max(rsel,wk))*vdd} 0.59001m {(1-rsel)*vdd})
rrst rst0 rst 1k noisy=0
rrstb rstb0 rst_b 1k noisy=0

* ELECTRODE, g, o
vecm ecm 0 dc {vcm} ac 0
re ecm e 100k noisy=0
vg1 g1 0 dc {vcm+dd} pwl(0 {(vcm+dd)*(1-wk)} 0.12m {(vcm+dd)*(1-wk)} 0.2m {vcm+dd})
vg gs g1 dc 0 ac 1
rg gs gm {rg} noisy=0
vgm gm g 0
vo1 o1 0 dc {vcm+oofs} pwl(0 {(vcm+oofs)*(1-wk)} 0.12m {(vcm+oofs)*(1-wk)} 0.2m {vcm+oofs})
vo o o1 dc 0 ac 0 sin(0 {amp} 100)

* charge meter: v(q) = charge into g / 1 pF
fq 0 q vgm 1
cq q 0 1p
rq q 0 1e15 noisy=0

* temperature in C, for the thermal estimate
btk tk 0 v=temper

X1 e g o vcm vbn pd rst rst_b vdd1 0 aegna_input
.ic v(x1.m)={mic} v(x1.vgp)={vic} v(q)=0

.control
set num_threads=1

* OPERATING POINT, g FREE
alterparam rg=1e30
reset
op
let vcmv = v(vcm)
set vcms = "$&vcmv"
if abs(v(x1.m) - v(g)) < 0.02
  let vgo = (v(g) - v(o))*1000
  echo "vgo_op_mv = $&vgo"
  alter @vecm[acmag] = 1
  noise v(g) vecm dec 20 1 1k 1
  setplot noise2
  let r1n2 = inoise_total_r.x1.xr1.x0.rbody^2 + inoise_total_r.x1.xr1.x0.rhead^2
  let fb2 = inoise_total^2 - r1n2 - inoise_total.m.xmb.msky130_fd_pr__nfet_01v8_lvt^2
  let vnfb = sqrt(2*abs(fb2))*1e6
  let vnr1 = sqrt(r1n2)*1e6
  echo "vn_fb_uvrms = $&vnfb"
  echo "vn_r1_uvrms = $&vnr1"
else
  echo "operating point with g free not solved: vgo_op_mv and noise not measured"
end
alterparam oofs=0.01
reset
op
if abs(v(x1.m) - v(g)) < 0.03
  let vgo = (v(g) - v(o))*1000
  echo "vgo_err10_mv = $&vgo"
end
alterparam oofs=0
alterparam rg=1
reset

* OPERATING POINT, g HELD AT vcm
op
set opok = 0
if abs(v(x1.vgp) - v(x1.vr)) < 0.002
  if abs(v(x1.m) - v(g)) < 0.002
    set opok = 1
  end
end
if $opok = 0
  echo "operating point with g held not solved: drive, R and switch figures not measured"
end
if $opok = 1
  let idrv = -i(vdd1)*1e9
  let ivcm = -i(vcms)*1e12
  let vgpo = (v(x1.vgp) - v(o))*1000
  echo "i_drive_na = $&idrv"
  echo "i_vcm_pa = $&ivcm"
  echo "vgp_o_mv = $&vgpo"
  set vgpos = "$&vgpo"
  let mop = v(x1.m)
  let vop = v(x1.vgp)
  set mops = "$&mop"
  set vops = "$&vop"
  let tkel = v(tk)
  set tks = "$&tkel"

* SMALL-SIGNAL R AT V = 0
* the capacitors are open at 1 uHz beside TOhm, so the real parts are the DC conductances
  ac lin 1 1u 1u
  let yself = real(i(vgm))
  set yselfs = "$&yself"
  alter @vg[acmag] = 0
  alter @vo[acmag] = 1
  ac lin 1 1u 1u
  let ytr = -real(i(vgm))
  set ytrs = "$&ytr"
  ac lin 1 1 1
  let ctr = -imag(i(vgm))/(2*3.14159265)
  let cbv = ctr*98/249
  set cbs = "$&cbv"
  let ysw = $yselfs - $ytrs
  let r0 = 1/$ytrs
  let rsw = 1/ysw
  alter @vg[acmag] = 1
  alter @vo[acmag] = 0
  let r0t = r0/1e12
  let rswt = rsw/1e12
  echo "r0_tohm = $&r0t"
  echo "r_sw_tohm = $&rswt"
  set r0s = "$&r0"
  set rsws = "$&rsw"
end

* RESET SWITCH CLOSED
alterparam rsel=1
reset
op
ac lin 1 1 1
let ron = 1/real(i(vgm))/1000
echo "ron_kohm = $&ron"
alterparam rsel=0
reset

if $opok = 1
* CAPACITANCE AT g (Cin, Cf), for the thermal estimate
  op
  ac lin 1 1 1
  let cg = imag(i(vgm))/(2*3.14159265)
  let vest = sqrt(2*4*1.380649e-23*($tks + 273.15)*(1/$r0s + 1/$rsws)*(1 - 1e-3))/(2*3.14159265*cg)*1e6
  echo "vn_fb_est_uvrms = $&vest"

end

* CYCLE-AVERAGED SHIFT OF g UNDER A 250 mV, 100 Hz SWING
* Unknowns: dd (offset of g), m and vgp at t = 0; residuals over the second cycle: mean
* current into g (fA), drift of m and of vgp (uV). Newton with finite differences, steps
* bounded; a solution counts when the current is under 0.2 fA and m drifts by under 20 uV
* a cycle. Where vgp's own balance takes longer than about 1000 cycles (cold), its column
* is dropped and vgp stays at its operating-point value.
option abstol=1e-18 chgtol=1e-23 reltol=1e-5
save v(q) v(x1.m) v(x1.vgp) v(o) v(g) i(vgm) v(x1.t) i(vcms)
set gsok = 0
if $opok = 1
  alterparam amp=0.25
  set xds = 0
  set xms = $mops
  set xvs = $vops
  set it = 0
  while $it < 8
    foreach k 0 1 2 3
      let pd = $xds
      let pm = $xms
      let pv = $xvs
      if $k = 1
        let pd = pd + 0.002
      end
      if $k = 2
        let pm = pm + 0.005
      end
      if $k = 3
        let pv = pv + 0.005
      end
      set pds = "$&pd"
      set pms = "$&pm"
      set pvs = "$&pv"
      alterparam dd=$pds
      alterparam mic=$pms
      alterparam vic=$pvs
      reset
      tran 20u 20m
      let tend = time[length(time)-1]
      if tend < 0.01999
        echo "gshift: a run stopped before 20 ms"
        set it = 99
        break
      end
      linearize v(q) v(x1.m) v(x1.vgp)
      let r1 = (v(q)[1000] - v(q)[500])*1e-12/10e-3*1e15
      let r2 = (v(x1.m)[1000] - v(x1.m)[500])*1e6
      let r3 = (v(x1.vgp)[1000] - v(x1.vgp)[500])*1e6
      set r1_$k = "$&r1"
      set r2_$k = "$&r2"
      set r3_$k = "$&r3"
      if $k = 0
        echo "gshift iteration $it: dd $xds V, m $xms V, vgp $xvs V, mean current into g $r1_0 fA, drift of m $r2_0 uV, of vgp $r3_0 uV"
        if abs(r1) < 0.2
          if abs(r2) < 20
            set gsok = 1
            break
          end
        end
      end
    end
    if $it > 90
      break
    end
    if $gsok = 1
      break
    end
* Jacobian (per volt)
    let a11 = ($r1_1 - $r1_0)/0.002
    let a21 = ($r2_1 - $r2_0)/0.002
    let a31 = ($r3_1 - $r3_0)/0.002
    let a12 = ($r1_2 - $r1_0)/0.005
    let a22 = ($r2_2 - $r2_0)/0.005
    let a32 = ($r3_2 - $r3_0)/0.005
    let a13 = ($r1_3 - $r1_0)/0.005
    let a23 = ($r2_3 - $r2_0)/0.005
    let a33 = ($r3_3 - $r3_0)/0.005
    let b1 = -$r1_0
    let b2 = -$r2_0
    let b3 = -$r3_0
    if abs(a33) > 1e3
      let det = a11*(a22*a33 - a23*a32) - a12*(a21*a33 - a23*a31) + a13*(a21*a32 - a22*a31)
      let sd = (b1*(a22*a33 - a23*a32) - a12*(b2*a33 - a23*b3) + a13*(b2*a32 - a22*b3))/det
      let sm = (a11*(b2*a33 - a23*b3) - b1*(a21*a33 - a23*a31) + a13*(a21*b3 - b2*a31))/det
      let sv = (a11*(a22*b3 - b2*a32) - a12*(a21*b3 - b2*a31) + b1*(a21*a32 - a22*a31))/det
    else
      let det = a11*a22 - a12*a21
      let sd = (b1*a22 - a12*b2)/det
      let sm = (a11*b2 - b1*a21)/det
      let sv = 0
    end
    if abs(sd) > 0.02
      let sd = 0.02*sd/abs(sd)
    end
    if abs(sm) > 0.05
      let sm = 0.05*sm/abs(sm)
    end
    if abs(sv) > 0.05
      let sv = 0.05*sv/abs(sv)
    end
    let nd = $xds + sd
    let nm = $xms + sm
    let nv = $xvs + sv
    set xds = "$&nd"
    set xms = "$&nm"
    set xvs = "$&nv"
    let it1 = $it + 1
    set it = "$&it1"
  end
  if $gsok = 1
    let gsh = $xds*1000
    let gsha = abs(gsh)
    echo "gshift_mv = $&gsh"
    echo "gshift_abs_mv = $&gsha"
  end
end
if $gsok = 0
  echo "gshift: no balanced solution found, not measured"
end

* OPEN SWITCH UNDER THE 250 mV SWING OF o, g at vcm, m and vgp at their balance
* The switch's current into g is its conductance times V(t) - V(g) (a few uV here); the
* vcm load is the cycle mean of the current drawn from vcm.
if $gsok = 1
  alterparam dd=0
  alterparam mic=$xms
  alterparam vic=$xvs
  reset
  tran 20u 20m
  let tend = time[length(time)-1]
  if tend > 0.01999
    linearize v(x1.t) v(g) i(vcms)
    let isw = abs(v(x1.t) - v(g))/$rsws*1e15
    let isw2 = isw[500,1000]
    let iswm = vecmax(isw2)
    echo "i_sw_fa = $&iswm"
    let shift = iswm*1e-15*$r0s*1000
    echo "sw_shift_mv = $&shift"
    let ivc = -i(vcms)
    let ivs = mean(ivc[500,1000])*1e12
    echo "i_vcm_swing_pa = $&ivs"
  end
end

* CURRENT AT +-300 mV: peaks of a 300 mV sine on o, g at vcm, m and vgp balanced
if $gsok = 1
  alterparam amp=0.3
  alterparam dd=0
  set pk = 0
  set it = 0
  while $it < 8
    foreach k 0 1 2
      let pm = $xms
      let pv = $xvs
      if $k = 1
        let pm = pm + 0.005
      end
      if $k = 2
        let pv = pv + 0.005
      end
      set pms = "$&pm"
      set pvs = "$&pv"
      alterparam mic=$pms
      alterparam vic=$pvs
      reset
      tran 20u 20m
      let tend = time[length(time)-1]
      if tend < 0.01999
        set it = 99
        break
      end
      linearize v(x1.m) v(x1.vgp) i(vgm)
      let r2 = (v(x1.m)[1000] - v(x1.m)[500])*1e6
      let r3 = (v(x1.vgp)[1000] - v(x1.vgp)[500])*1e6
      set r2_$k = "$&r2"
      set r3_$k = "$&r3"
      if $k = 0
        if abs(r2) < 20
* crest of o (V = -300 mV) at 12.5 ms, trough (V = +300 mV) at 17.5 ms: Cf carries no
* current there; CB's share (CB d(g - m)/dt, m lags o when the pair conducts hard) is taken
* off with CB from the 1 Hz transadmittance o to g (Cf + CA CB/(CA + CB) = 249 fF nominal)
          let dm = deriv(v(x1.m))
          let imp = (i(vgm)[625] + $cbs*dm[625])*1e12
          let ipp = (i(vgm)[875] + $cbs*dm[875])*1e12
          echo "i_p300_pa = $&ipp"
          echo "i_m300_pa = $&imp"
          set pk = 1
          break
        end
      end
    end
    if $it > 90
      break
    end
    if $pk = 1
      break
    end
    let a22 = ($r2_1 - $r2_0)/0.005
    let a32 = ($r3_1 - $r3_0)/0.005
    let a23 = ($r2_2 - $r2_0)/0.005
    let a33 = ($r3_2 - $r3_0)/0.005
    if abs(a33) > 1e3
      let det = a22*a33 - a23*a32
      let sm = (-$r2_0*a33 + a23*$r3_0)/det
      let sv = (-a22*$r3_0 + $r2_0*a32)/det
    else
      let sm = -$r2_0/a22
      let sv = 0
    end
    if abs(sm) > 0.05
      let sm = 0.05*sm/abs(sm)
    end
    if abs(sv) > 0.05
      let sv = 0.05*sv/abs(sv)
    end
    let nm = $xms + sm
    let nv = $xvs + sv
    set xms = "$&nm"
    set xvs = "$&nv"
    let it1 = $it + 1
    set it = "$&it1"
  end
end

* WAKE FROM POWER-DOWN
option abstol=1e-15 chgtol=1e-20 reltol=1e-4
if $opok = 1
  alterparam amp=0
  alterparam dd=0
  alterparam wk=1
  alterparam mic=0
  alterparam vic=0
  reset
  tran 1u 0.8m
  let tend = time[length(time)-1]
  if tend > 0.79e-3
    linearize v(x1.vgp) v(o) v(x1.m) v(g) v(q)
    let err = abs((v(x1.vgp) - v(o))*1000 - $vgpos)
    let merr = (v(x1.m)[589] - v(g)[589])*1000
    echo "m_err_mv = $&merr"
    let qr = (v(q)[650] - v(q)[585])*1e-12*1e15
    let injv = abs(qr)*1e-15/249e-15*1000
    echo "q_rel_fc = $&qr"
    echo "inj_mv = $&injv"
    if err[585] < 5
* last time before release at which the gate was more than 5 mV off
      let k = 585
      while k > 100
        if err[k] > 5
          break
        end
        let k = k - 1
      end
      let tset = (k + 1 - 100)*1e-3
      echo "settle_ms = $&tset"
    else
      echo "wake: the gate drive has not settled at release, settle_ms not measured"
    end
  end
end
.endc
.end
