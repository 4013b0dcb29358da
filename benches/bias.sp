* cabo_bias dc and filter bench
vdd vdd 0 {vdd}

* reference current, 10 Mohm source
iref vdd iref dc 50u ac 1u
rref vdd iref 10meg

* bias cell
x1 vdd 0 iref vbt vref vbb itap cabo_bias

* core tails, drains held at 0.12 V
xt1 dt1 vbt 0 0 sg13_lv_nmos w=1000u l=0.5u ng=100
xt2 dt2 vbt 0 0 sg13_lv_nmos w=1000u l=0.5u ng=100
vdt1 dt1 0 0.12
vdt2 dt2 0 0.12

* tap regulator input
vtap itap 0 0.6

* buffer as the VBB load, on its own ammeter
vmbuf vdd vddbuf 0
ren vdd en 200
vin in0 0 0.15
rin in0 inp 10
x2 vddbuf 0 inp inp vbb en outp outn cabo_buffer
rlp outp 0 50
rln outn 0 50

.control
op
let iref_pin_v = v(iref)
let t1 = -i(vdt1)*1000
let t2 = -i(vdt2)*1000
let tail_ma = t1
if t2 < t1
  let tail_ma = t2
end
let vref_v = v(vref)
let itap_ua = i(vtap)*1e6
* bias_ma counts IREF and ITAP, not the buffer
let bias_ma = (-i(vdd) - i(vmbuf))*1000
print iref_pin_v tail_ma vref_v itap_ua bias_ma

* corner from IREF to VBT
ac dec 50 10 10meg
let vbt_db = db(v(vbt))
meas ac vbt_lo find vbt_db at=100
let vbt_tgt = vbt_lo - 3
let vbt_fc = 0
meas ac vbt_fc when vbt_db=vbt_tgt
if vbt_fc > 0
  let vbt_corner_khz = vbt_fc/1000
  print vbt_corner_khz
end
.endc
.end
