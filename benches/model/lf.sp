CABO model: low-frequency nodes that move the frequency, at one code and tune
* Each node's own noise density at the offsets, and the tank's admittance with a small DC
* current into the node either way, for the node's frequency sensitivity (VBT and CT move
* the pair, whose sensitivity comes from large-signal runs, so here they give only noise). The emitters'
* noise gives the flicker corner. Node names are those of the extracted core; each is
* brought out to a short name through a 0 V source, which carries only the test current.
.include header.spice
.include cells.spice
.include levels.sp
.include params.inc
.include pins.inc
iprobe x1.tn x1.tp dc 0 ac 1

* tune: the varactor gates, behind the 780 ohm gate resistor and the pin's 100 ohm
vn_tune n_tune x1.xvco.xcore.xvaractor_vg 0
vn_op1 n_op1 x1.xvco.xcore.xvaractor_op1 0
vn_op2 n_op2 x1.xvco.xcore.xvaractor_op2 0
vn_op3 n_op3 x1.xvco.xcore.xvaractor_op3 0
vn_op4 n_op4 x1.xvco.xcore.xvaractor_op4 0
vn_op5 n_op5 x1.xvco.xcore.xvaractor_op5 0
vn_on1 n_on1 x1.xvco.xcore.xvaractor_on1 0
vn_on2 n_on2 x1.xvco.xcore.xvaractor_on2 0
vn_on3 n_on3 x1.xvco.xcore.xvaractor_on3 0
vn_on4 n_on4 x1.xvco.xcore.xvaractor_on4 0
vn_on5 n_on5 x1.xvco.xcore.xvaractor_on5 0
vn_vb1 n_vb1 x1.xvco.xcore.xvaractor_vb1 0
vn_vb2 n_vb2 x1.xvco.xcore.xvaractor_vb2 0
vn_vb3 n_vb3 x1.xvco.xcore.xvaractor_vb3 0
vn_vb4 n_vb4 x1.xvco.xcore.xvaractor_vb4 0
vn_vref n_vref x1.xvco.xcore.vref 0
vn_vbt n_vbt x1.xvco.xcore.vbt 0
vn_ct n_ct x1.xvco.ct 0

* test currents, sized for a few mV on each node's DC resistance
ipert_tune 0 n_tune dc {ip_tune * 10u}
ipert_op1 0 n_op1 dc {ip_op1 * 1u}
ipert_op2 0 n_op2 dc {ip_op2 * 1u}
ipert_op3 0 n_op3 dc {ip_op3 * 1u}
ipert_op4 0 n_op4 dc {ip_op4 * 1u}
ipert_op5 0 n_op5 dc {ip_op5 * 1u}
ipert_on1 0 n_on1 dc {ip_on1 * 1u}
ipert_on2 0 n_on2 dc {ip_on2 * 1u}
ipert_on3 0 n_on3 dc {ip_on3 * 1u}
ipert_on4 0 n_on4 dc {ip_on4 * 1u}
ipert_on5 0 n_on5 dc {ip_on5 * 1u}
ipert_vb1 0 n_vb1 dc {ip_vb1 * 0.1u}
ipert_vb2 0 n_vb2 dc {ip_vb2 * 0.1u}
ipert_vb3 0 n_vb3 dc {ip_vb3 * 0.1u}
ipert_vb4 0 n_vb4 dc {ip_vb4 * 10n}
ipert_vref 0 n_vref dc {ip_vref * 0.5u}

.control
set wr_singlescale
set wr_vecnames
foreach name tune op1 op2 op3 op4 op5 on1 on2 on3 on4 on5 vb1 vb2 vb3 vb4 vref vbt ct
  noise v(n_{$name}) iprobe dec 10 10k 10meg
  setplot noise1
  wrdata noise_{$name}.txt onoise_spectrum
  destroy all
end
noise v(x1.emp, x1.emn) iprobe dec 10 1k 100meg
setplot noise1
wrdata noise_emitter.txt onoise_spectrum
destroy all

save v(x1.tp) v(x1.tn) v(n_tune) v(n_op1) v(n_op2) v(n_op3) v(n_op4) v(n_op5) v(n_on1) v(n_on2) v(n_on3) v(n_on4) v(n_on5) v(n_vb1) v(n_vb2) v(n_vb3) v(n_vb4) v(n_vref)
foreach name tune op1 op2 op3 op4 op5 on1 on2 on3 on4 on5 vb1 vb2 vb3 vb4 vref
  foreach sign 1 -1
    alterparam ip_{$name}=$sign
    reset
    op
    print v(n_{$name}) > op_{$name}_{$sign}.txt
    ac lin 53 4.4g 7g
    let z = v(x1.tp) - v(x1.tn)
    wrdata tank_{$name}_{$sign}.txt z
    destroy all
  end
  alterparam ip_{$name}=0
end
.endc
.end
