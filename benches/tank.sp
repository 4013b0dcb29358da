* cabo tank tuning: bank and varactor capacitance and Q at 5.5 GHz
* Three fixtures share the same bias network: T holds the bank and the varactor together,
* V the varactor alone and E nothing. E is subtracted from both so that the bias
* resistors of the fixture do not count; the bank alone is T minus V. Fixture L drives
* a fourth varactor with the oscillation's swing for its large-signal capacitance.
vdd vdd 0 {vdd}

* tank common mode
vcm cm 0 0.97

* bits, static, from vdd through 200 ohm
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
rb0 b0s b0 200
rb1 b1s b1 200
rb2 b2s b2 200

* VREF from the bias block, 0.55 V through 20 kohm
vrefs vrs 0 0.55
rreft vrs vreft 20k
rrefv vrs vrefv 20k
rrefl vrs vrefl 20k

* fixture T: bank and varactor on tp, tn
xrtp cm tp 0 rhigh w=0.5e-6 l=60e-6 m=1 b=0
xrtn cm tn 0 rhigh w=0.5e-6 l=60e-6 m=1 b=0
vact tp tn dc 0 ac 1
vtunt vtt 0 0.6
xbank tp tn b0 b1 b2 vreft vdd 0 cabo_bank
xvart tp tn vtt vreft 0 cabo_varactor

* fixture V: varactor alone
xrvp cm tpv 0 rhigh w=0.5e-6 l=60e-6 m=1 b=0
xrvn cm tnv 0 rhigh w=0.5e-6 l=60e-6 m=1 b=0
vacv tpv tnv dc 0 ac 1
vtunv vtv 0 0.6
xvar tpv tnv vtv vrefv 0 cabo_varactor

* fixture E: bias network only
xrep cm tpe 0 rhigh w=0.5e-6 l=60e-6 m=1 b=0
xren cm tne 0 rhigh w=0.5e-6 l=60e-6 m=1 b=0
vace tpe tne dc 0 ac 1

* fixture L: 0.6 V peak differential sine at 5.5 GHz
vlp tpl 0 dc 0.97 sin(0.97 0.3 5.5e9)
vln tnl 0 dc 0.97 sin(0.97 -0.3 5.5e9)
vtunl vtl 0 0.6
xvarl tpl tnl vtl vrefl 0 cabo_varactor

.option method=gear reltol=1e-4

.control
* results are kept in variables because each analysis opens a new plot
op
let vddv = v(vdd)
set vddval = $&vddv

* bank codes, tune at 0.6 V
set qbm = 1e9
foreach code 0 1 2 3 4 5 6 7
  let b0v = $vddval * ($code % 2)
  let b1v = $vddval * (floor($code / 2) % 2)
  let b2v = $vddval * (floor($code / 4) % 2)
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  alter vb2 dc = $&b2v
  alter vtunv dc = 0.6
  ac lin 1 5.5e9 5.5e9
  let w0 = 2*pi*5.5e9
  let yt = -i(vact)
  let yv = -i(vacv)
  let ye = -i(vace)
  let ct = imag(yt - ye) / w0 * 1e15
  let cb = imag(yt - yv) / w0 * 1e15
  let qb = imag(yt - yv) / real(yt - yv)
  set cc$code = $&ct
  set cb$code = $&cb
  if qb < $qbm
    set qbm = $&qb
  end
  destroy
end
if $?cc7
  echo "c_code0_ff = $cc0"
  echo "c_code1_ff = $cc1"
  echo "c_code2_ff = $cc2"
  echo "c_code3_ff = $cc3"
  echo "c_code4_ff = $cc4"
  echo "c_code5_ff = $cc5"
  echo "c_code6_ff = $cc6"
  echo "c_code7_ff = $cc7"
  let lsb = ($cc0 - $cc7) / 7
  echo "lsb_ff = $&lsb"
  echo "cbank_code7_ff = $cb7"
  echo "q_bank_min = $qbm"
end
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0

* varactor tune sweep, 0 to 1.3 V in 0.1 V steps, then 1.08 V and vdd
* The points are numbered so that cv0 to cv13 is the sweep, cv14 is 1.08 V and cv15 vdd.
set qvm = 1e9
set slm = -1e9
set k = 0
foreach vt 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.08 -1
  if $vt < 0
    alter vtunv dc = $vddval
  else
    alter vtunv dc = $vt
  end
  ac lin 1 5.5e9 5.5e9
  let w0 = 2*pi*5.5e9
  let yv = -i(vacv)
  let ye = -i(vace)
  let cv = imag(yv - ye) / w0 * 1e15
  let qv = imag(yv - ye) / real(yv - ye)
  set cv$k = $&cv
  set qv$k = $&qv
  if qv < $qvm
    set qvm = $&qv
  end
  if $k > 0
    if $k < 14
      let sl = (cv - $cvlast) / 0.1
      if sl > $slm
        set slm = $&sl
        let vsl = $vt - 0.05
        set slv = $&vsl
      end
    end
  end
  set cvlast = $&cv
  destroy
  let kn = $k + 1
  set k = $&kn
end
* span over 0 to 1.08 V, the range every supply allows
if $?cv15
  let span = $cv14 - $cv0
  echo "cvar_min_ff = $cv0"
  echo "cvar_max_ff = $cv15"
  echo "span_ff = $&span"
  echo "q_var_min = $qvm"
  echo "q_var_0v = $qv0"
  echo "q_var_0v6 = $qv6"
  echo "q_var_1v08 = $qv14"
  echo "cvar_0v3_ff = $cv3"
  echo "cvar_0v6_ff = $cv6"
  echo "cvar_0v9_ff = $cv9"
  echo "cvar_1v08_ff = $cv14"
  echo "cvar_1v3_ff = $cv13"
  echo "cvar_slope_max_ff_per_v = $slm"
  echo "cvar_slope_max_at_v = $slv"
end

* large-signal C: fundamental quadrature current over the last 10 periods of 20 ns,
* after the coupling capacitors have settled to the swing
set j = 0
foreach vt 0.3 0.6 0.9
  alter vtunl dc = $vt
  tran 1p 20n 18.18n
  linearize
  let w0 = 2*pi*5.5e9
  let idl = (-i(vlp) + i(vln)) / 2
  let pr = idl * cos(w0 * time)
  let qint = -1e30
  meas tran qint integ pr from=18.18n to=20n
  if qint > -1e29
    let cls = 2 * qint / (20n - 18.18n) / (w0 * 0.6) * 1e15
    set cls$j = $&cls
  end
  destroy
  let jn = $j + 1
  set j = $&jn
end
if $?cls2
  echo "cvar_ls_0v3_ff = $cls0"
  echo "cvar_ls_0v6_ff = $cls1"
  echo "cvar_ls_0v9_ff = $cls2"
  let dls = $cls1 - $cv6
  echo "cvar_ls_minus_ss_0v6_ff = $&dls"
end
.endc
.end
