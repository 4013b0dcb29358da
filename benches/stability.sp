* cabo_tap stability: loop gain of the centre-tap regulator, broken at the pass gate
vdd vdd 0 {vdd}

* Five copies of the cell: x1 and x2 at light load, x3 and x4 at heavy load, x5 for the CT impedance.
* x1 and x3 take the series voltage injection, x2 and x4 the shunt current injection.

* reference current: PMOS copy as 50 uA with 10 Mohm
ira vdd ita 50u
rra vdd ita 10meg
irb vdd itb 50u
rrb vdd itb 10meg
irc vdd itc 50u
rrc vdd itc 10meg
ird vdd itd 50u
rrd vdd itd 10meg
ire vdd ite 50u
rre vdd ite 10meg

x1 vdd 0 ita cta cabo_tap
x2 vdd 0 itb ctb cabo_tap
x3 vdd 0 itc ctc cabo_tap
x4 vdd 0 itd ctd cabo_tap
x5 vdd 0 ite cte cabo_tap

* pair base current: about 20 uA (light, tt) and 40 uA (heavy, cold)
vla cta cla 0
xrla cla 0 0 rppd w=1e-6 l=187e-6 m=1 b=0
xrlb ctb 0 0 rppd w=1e-6 l=187e-6 m=1 b=0
vlc ctc clc 0
xrlc clc 0 0 rppd w=1e-6 l=93.5e-6 m=1 b=0
xrld ctd 0 0 rppd w=1e-6 l=93.5e-6 m=1 b=0
xrle cte 0 0 rppd w=1e-6 l=93.5e-6 m=1 b=0

* tank common-mode capacitance, about 5 pF
xcla cta 0 cap_cmim w=57.5e-6 l=57.5e-6 m=1
xclb ctb 0 cap_cmim w=57.5e-6 l=57.5e-6 m=1
xclc ctc 0 cap_cmim w=57.5e-6 l=57.5e-6 m=1
xcld ctd 0 cap_cmim w=57.5e-6 l=57.5e-6 m=1
xcle cte 0 cap_cmim w=57.5e-6 l=57.5e-6 m=1

* pair-density Vbe: one emitter at 0.25 mA, base on CT and collector at VDD like the pair;
* its own supply keeps its current out of icell_ua
vqc qc 0 {vdd}
xqv qc ctc qe 0 npn13G2 Nx=1
iqv qe 0 0.25m

* Loop probes at the pass gate. x?.x is the amplifier output and x?.g the pass gate;
* the cell's RS joins them, so a source across RS acts as a series source,
* and RS carries no signal while that source is at zero.
vpa x1.g x1.x dc 0 ac 1
vpb x2.g x2.x dc 0 ac 0
izb 0 x2.g dc 0 ac 1
vpc x3.g x3.x dc 0 ac 1
vpd x4.g x4.x dc 0 ac 0
izd 0 x4.g dc 0 ac 1

* CT impedance probe
ize 0 cte dc 0 ac 1

.control
* a failed op or meas leaves the preset value, so every figure is preset and checked
let vct = -1
op
let vct = v(ctc)
if vct > 0
  let vbe = v(ctc) - v(qe)
  let vctl = v(cta)
  let err = 1000*(vct - vbe - 0.15)
  let errl = 1000*(vctl - vbe - 0.15)
  let vpass = 1000*(v(vdd) - vct)
  let iload = 1e6*i(vlc)
  let iloadl = 1e6*i(vla)
  let icell = 1e6*(-i(vdd))/5 - 50 - (iload + iloadl)/2
  let vitap = v(itc)
  echo "vct_v = $&vct"
  echo "vbe_pair_v = $&vbe"
  echo "vct_err_mv = $&err"
  echo "vct_light_v = $&vctl"
  echo "vct_err_light_mv = $&errl"
  echo "vpass_mv = $&vpass"
  echo "iload_ua = $&iload"
  echo "iload_light_ua = $&iloadl"
  echo "icell_ua = $&icell"
  echo "vitap_v = $&vitap"
end

ac dec 40 1e3 2e10
* Two-injection loop gain (Middlebrook): k = v(x)/v(g) with the series source,
* q = (1 - k)(1 - i(vp)) with the shunt source, T = -(k + q)/(1 + q).
* Both injections load the break point as the closed loop does, so T needs no correction.
let kl = v(x1.x)/v(x1.g)
let ql = (1 - kl)*(1 - i(vpb))
let tl = -(kl + ql)/(1 + ql)
let kh = v(x3.x)/v(x3.g)
let qh = (1 - kh)*(1 - i(vpd))
let th = -(kh + qh)/(1 + qh)
let tlm = mag(tl)
let thm = mag(th)
let tlp = 180/pi*cph(tl)
let thp = 180/pi*cph(th)
let zct = mag(v(cte))

let ugfl = -1
let ugfh = -1
let phl = -1000
let phh = -1000
let zhf = -1
let zpk = -1
meas ac ugfl when tlm=1 fall=last
meas ac ugfh when thm=1 fall=last
meas ac phl find tlp when tlm=1 fall=last
meas ac phh find thp when thm=1 fall=last
meas ac zhf find zct at=11e9
meas ac zpk max zct
if ugfl > 0
  let pml = 180 + phl
  let ugflm = ugfl/1e6
  let dcl = db(tl[0])
  echo "phase_margin_light_deg = $&pml"
  echo "ugf_light_mhz = $&ugflm"
  echo "loop_gain_light_db = $&dcl"
end
if ugfh > 0
  let pmh = 180 + phh
  let ugfhm = ugfh/1e6
  let dch = db(th[0])
  echo "phase_margin_heavy_deg = $&pmh"
  echo "ugf_heavy_mhz = $&ugfhm"
  echo "loop_gain_heavy_db = $&dch"
end
if ugfl > 0
  if ugfh > 0
    let pm = min(pml, pmh)
    let ugf = min(ugflm, ugfhm)
    echo "phase_margin_deg = $&pm"
    echo "ugf_mhz = $&ugf"
  end
end
if zhf > 0
  echo "zct_11ghz_ohm = $&zhf"
end
if zpk > 0
  echo "zct_peak_ohm = $&zpk"
end
.endc
.end
