CABO openloop: loop gain, zero-phase frequency and loaded Q at every band code and both tune ends
.include ../spice/cabo.sp
.include openloop.inc
.param code=0 tune_high=0 drive_p=0.5 drive_n=-0.5 closure=0
vsup vdd 0 {vdd}
vb2 b2_src 0 {vdd * floor(code / 4)}
vb1 b1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb0 b0_src 0 {vdd * (code - 2 * floor(code / 2))}
rb2 b2_src b2 200
rb1 b1_src b1 200
rb0 b0_src b0 200
vvtune vtune_src 0 {tune_high * vdd}
rvtune vtune_src vtune 100
x1 vdd 0 b2 b1 b0 vtune cabo_openloop drive_p={drive_p} drive_n={drive_n}

* zero-AC probe across the tank, the input of the .noise run
itank x1.tp x1.tn dc 0 ac 0

* Fixture closed on itself beside the closed loop, with the same differential test current
* at the tank. Both take their pins from one set of ideal sources, which couple nothing from
* one to the other. They enter the netlist only for the last AC run.
.if (closure == 1)
vsup_closed vdd_closed 0 {vdd}
vb2_closed b2_closed 0 {vdd * floor(code / 4)}
vb1_closed b1_closed 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb0_closed b0_closed 0 {vdd * (code - 2 * floor(code / 2))}
vtune_closed vtune_closed 0 {tune_high * vdd}
x3 vdd_closed 0 b2_closed b1_closed b0_closed vtune_closed cabo_openloop drive_p=0 drive_n=0 closed=1
iinject_fixture x3.tp x3.tn dc 0 ac 1m
iref_ref vdd_closed iref_ref 50u
rref_ref vdd_closed iref_ref 10meg
renable_ref vdd_closed enable_ref 200
xref vdd_closed 0 enable_ref b2_closed b1_closed b0_closed vtune_closed iref_ref outp_ref outn_ref tp_ref tn_ref tp_ref tn_ref emp_ref emn_ref cabo_vco
rload_p_ref outp_ref 0 50
rload_n_ref outn_ref 0 50
iinject_ref tp_ref tn_ref dc 0 ac 1m
.endif

.control
set wr_singlescale
set wr_vecnames
save v(x1.tp) v(x1.tn) v(x1.emp) v(x1.emn)

* differential loop at every code, both tune ends and mid-tune
foreach code 0 1 2 3 4 5 6 7
  foreach tune 0 0.5 1
    alterparam code=$code
    alterparam tune_high=$tune
    reset
    ac lin 901 3.5g 8g
    let loop = v(x1.tp) - v(x1.emp) - v(x1.tn) + v(x1.emn)
    wrdata loop_{$code}_{$tune}.txt loop
  end
end

* tuning curve of code 3 in tenths of the supply
alterparam code=3
foreach fraction 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alterparam tune_high=$fraction
  reset
  ac lin 901 3.5g 8g
  let loop = v(x1.tp) - v(x1.emp) - v(x1.tn) + v(x1.emn)
  wrdata tune_{$fraction}.txt loop
end

* in-phase loop at every code, tune low
alterparam tune_high=0
alterparam drive_n=0.5
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
  ac dec 40 10meg 20g
  let loop = v(x1.tp) - v(x1.emp) + v(x1.tn) - v(x1.emn)
  wrdata common_{$code}.txt loop
end

* tank noise as a differential current at 5.5 GHz, which sizes the transient benches' kick
alterparam code=3
alterparam drive_n=-0.5
reset
noise v(x1.tp, x1.tn) itank lin 2 5.5g 5.6g
let tank_noise_pa = inoise_total / sqrt(0.1g) / 1e-12
print tank_noise_pa

* fixture closed on itself against the closed loop, code 3, mid-tune
alterparam tune_high=0.5
alterparam drive_p=0
alterparam drive_n=0
alterparam closure=1
reset
save v(x3.tp) v(x3.tn) v(x3.emp) v(x3.emn) v(tp_ref) v(tn_ref) v(emp_ref) v(emn_ref)
ac lin 61 4g 7g
wrdata closure.txt v(x3.tp) v(x3.tn) v(x3.emp) v(x3.emn) v(tp_ref) v(tn_ref) v(emp_ref) v(emn_ref)
.endc
.end
