CABO model: low-frequency nodes that move the frequency, at one code and tune
* Each node's own noise density at the offsets; the tank's admittance with a small DC current
* into a node either way, for its frequency sensitivity; and, for the divider taps and VREF,
* which reach the varactor only through the channel nodes, the transfer to the gate and
* channel nodes at the offsets. VBT and CT move the pair and VBB the buffer's load on it,
* whose sensitivities come from large-signal runs, so here they give only noise. The
* emitters' noise gives the flicker corner. Node names are those of the extracted core; each
* is brought out to a short name through a 0 V source, which carries only the test current.
.include header.spice
.include cells.spice
.include levels.sp
.include params.inc
.include pins.inc
iprobe x1.tn x1.tp dc 0 ac {probe_ac}

* tune: the varactor gates, behind the gate resistor and the pin's 100 ohm
vn_tune n_tune x1.xvco.xcore.xvaractor_vg 0
vn_op1 n_op1 x1.xvco.xcore.xvaractor_op1 0
vn_on1 n_on1 x1.xvco.xcore.xvaractor_on1 0
vn_op2 n_op2 x1.xvco.xcore.xvaractor_op2 0
vn_on2 n_on2 x1.xvco.xcore.xvaractor_on2 0
vn_op3 n_op3 x1.xvco.xcore.xvaractor_op3 0
vn_on3 n_on3 x1.xvco.xcore.xvaractor_on3 0
vn_op4 n_op4 x1.xvco.xcore.xvaractor_op4 0
vn_on4 n_on4 x1.xvco.xcore.xvaractor_on4 0
vn_op5 n_op5 x1.xvco.xcore.xvaractor_op5 0
vn_on5 n_on5 x1.xvco.xcore.xvaractor_on5 0
vn_vb1 n_vb1 x1.xvco.xcore.xvaractor_vb1 0
vn_vb2 n_vb2 x1.xvco.xcore.xvaractor_vb2 0
vn_vb3 n_vb3 x1.xvco.xcore.xvaractor_vb3 0
vn_vb4 n_vb4 x1.xvco.xcore.xvaractor_vb4 0
vn_vref n_vref x1.xvco.xcore.vref 0
vn_vbt n_vbt x1.xvco.xcore.vbt 0
vn_ct n_ct x1.xvco.ct 0
vn_vbb n_vbb x1.xvco.vbb 0

* Test currents, sized for a few mV on each node's DC resistance. A channel node's current
* returns from its tap, so that only the channel resistor carries it and the tap stays put.
ipert_tune 0 n_tune dc {ip_tune * 10u} ac {ac_tune}
ipert_op1 0 n_op1 dc {ip_op1 * 1u} ac {ac_op1}
ipert_on1 0 n_on1 dc {ip_on1 * 1u} ac {ac_on1}
ipert_op2 0 n_op2 dc {ip_op2 * 1u} ac {ac_op2}
ipert_on2 0 n_on2 dc {ip_on2 * 1u} ac {ac_on2}
ipert_op3 0 n_op3 dc {ip_op3 * 1u} ac {ac_op3}
ipert_on3 0 n_on3 dc {ip_on3 * 1u} ac {ac_on3}
ipert_op4 0 n_op4 dc {ip_op4 * 1u} ac {ac_op4}
ipert_on4 0 n_on4 dc {ip_on4 * 1u} ac {ac_on4}
ipert_op5 0 n_op5 dc {ip_op5 * 1u} ac {ac_op5}
ipert_on5 0 n_on5 dc {ip_on5 * 1u} ac {ac_on5}
ipert_vb1 0 n_vb1 dc {ip_vb1 * 1n} ac {ac_vb1}
ipert_vb2 0 n_vb2 dc {ip_vb2 * 1n} ac {ac_vb2}
ipert_vb3 0 n_vb3 dc {ip_vb3 * 1n} ac {ac_vb3}
ipert_vb4 0 n_vb4 dc {ip_vb4 * 1n} ac {ac_vb4}
ipert_vref 0 n_vref dc {ip_vref * 0.5u} ac {ac_vref}
iback_op2 n_vb1 0 dc {ip_op2 * 1u}
iback_on2 n_vb1 0 dc {ip_on2 * 1u}
iback_op3 n_vb2 0 dc {ip_op3 * 1u}
iback_on3 n_vb2 0 dc {ip_on3 * 1u}
iback_op4 n_vb3 0 dc {ip_op4 * 1u}
iback_on4 n_vb3 0 dc {ip_on4 * 1u}
iback_op5 n_vb4 0 dc {ip_op5 * 1u}
iback_on5 n_vb4 0 dc {ip_on5 * 1u}

.control
set wr_singlescale
set wr_vecnames

* each node's noise
foreach name tune op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 vb1 vb2 vb3 vb4 vref vbt ct vbb
  noise v(n_{$name}) iprobe dec 10 10k 10meg
  setplot noise1
  wrdata noise_{$name}.txt onoise_spectrum
  destroy all
end
noise v(x1.emp, x1.emn) iprobe dec 10 1k 100meg
setplot noise1
wrdata noise_emitter.txt onoise_spectrum
destroy all

* tank admittance with each node pushed up and down
save v(x1.tp) v(x1.tn) v(n_tune) v(n_op1) v(n_on1) v(n_op2) v(n_on2) v(n_op3) v(n_on3) v(n_op4) v(n_on4) v(n_op5) v(n_on5) v(n_vb1) v(n_vb2) v(n_vb3) v(n_vb4) v(n_vref)
foreach name tune op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 vb1 vb2 vb3 vb4 vref
  foreach sign 1 -1
    alterparam ip_{$name}=$sign
    reset
    op
    print v(n_tune) v(n_op1) v(n_on1) v(n_op2) v(n_on2) v(n_op3) v(n_on3) v(n_op4) v(n_on4) v(n_op5) v(n_on5) v(n_vb1) v(n_vb2) v(n_vb3) v(n_vb4) v(n_vref) > op_{$name}_{$sign}.txt
    ac lin 73 4.4g 8g
    let z = v(x1.tp) - v(x1.tn)
    wrdata tank_{$name}_{$sign}.txt z
    destroy all
  end
  alterparam ip_{$name}=0
end

* transfer from the taps and VREF to the gate and channel nodes, at the offsets
alterparam probe_ac=0
foreach name vb1 vb2 vb3 vb4 vref
  alterparam ac_{$name}=1
  reset
  ac dec 10 10k 10meg
  wrdata transfer_{$name}.txt v(n_tune) v(n_op1) v(n_on1) v(n_op2) v(n_on2) v(n_op3) v(n_on3) v(n_op4) v(n_on4) v(n_op5) v(n_on5) v(n_vb1) v(n_vb2) v(n_vb3) v(n_vb4) v(n_vref)
  destroy all
  alterparam ac_{$name}=0
end
.endc
.end
