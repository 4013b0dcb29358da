* cabo_buffer output bench
vdd vdd 0 {vdd}

* bias cell for VBB
iref vdd iref dc 50u
rref vdd iref 10meg
x1 vdd 0 iref vbt vref vbb itap cabo_bias
vtap itap 0 0.6

* core emitter drive, 80 mV per side, 10 ohm source
vip sp 0 dc 0.15 sin(0.15 0.08 5.5g 0 0 0)
vin sn 0 dc 0.15 sin(0.15 0.08 5.5g 0 0 180)
rsp sp inp 10
rsn sn inn 10

* enable high through 200 ohm
ren vdd en 200

* buffer on its own ammeter, 50 ohm loads
vmbuf vdd vddbuf 0
x2 vddbuf 0 inp inn vbb en outp outn cabo_buffer
rlp outp 0 50
rln outn 0 50

.option method=gear reltol=1e-4
.control
tran 0.5p 5n 0 0.5p

* fundamental over the last 11 periods
let t2 = 5n
let t1 = t2 - 11/5.5g
let cw = cos(2*pi*5.5g*time)
let sw = sin(2*pi*5.5g*time)
let pc = v(outp)*cw
let ps = v(outp)*sw
let nc = v(outn)*cw
let ns = v(outn)*sw
let pci = 0
let psi = 0
let nci = 0
let nsi = 0
meas tran pci integ pc from=$&t1 to=$&t2
meas tran psi integ ps from=$&t1 to=$&t2
meas tran nci integ nc from=$&t1 to=$&t2
meas tran nsi integ ns from=$&t1 to=$&t2
let ap = 2/(t2-t1)*sqrt(pci^2 + psi^2)
let an = 2/(t2-t1)*sqrt(nci^2 + nsi^2)
let amin = ap
if an < ap
  let amin = an
end
if amin > 0
  let pout_dbm = 10*log10(amin^2/(2*50)/1m)
  print pout_dbm
end

* buffer current, both sides
let ibuf = 0
meas tran ibuf avg i(vmbuf) from=$&t1 to=$&t2
if ibuf > 0
  let buffer_ma = ibuf*1000
  print buffer_ma
end

* collector-emitter peak after the first ns
let vcep = v(x2.cp) - v(x2.ep)
let vcen = v(x2.cn) - v(x2.en)
let vcepm = 0
let vcenm = 0
meas tran vcepm max vcep from=1n to=5n
meas tran vcenm max vcen from=1n to=5n
let vce_peak_v = vcepm
if vcenm > vcepm
  let vce_peak_v = vcenm
end
if vce_peak_v > 0
  print vce_peak_v
end
.endc
.end
