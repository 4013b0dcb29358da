Noise of a summing B source: correlated nodes add in amplitude, independent ones in power
* The model bench's fmsum.sp sums K_i v_i in a B source. Here one resistor's noise is seen
* at a and at b, a noiseless copy of a; two other resistors' noise is seen one at c and one
* at d. All resistors are 1 kohm, so each node alone carries 4.07 nV/rtHz at 300 K.
.temp 26.85
.param k_a=1 k_b=1 k_c=1 k_d=1
iin 0 a dc 0 ac 1
r1 a 0 1k
ecopy b 0 a 0 1
r2 c 0 1k
r3 d 0 1k
bone one 0 v = k_a * v(a)
bsame same 0 v = k_a * v(a) + k_b * v(b)
bopposed opposed 0 v = k_a * v(a) - k_b * v(b)
bsingle single 0 v = k_c * v(c)
bapart apart 0 v = k_c * v(c) + k_d * v(d)

.control
set wr_singlescale
set wr_vecnames
foreach out one same opposed single apart
  noise v({$out}) iin dec 1 1k 1meg
  setplot noise1
  wrdata noise_{$out}.txt onoise_spectrum
  destroy all
end
.endc
.end
