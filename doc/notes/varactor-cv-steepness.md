# Small-signal and oscillation frequency differed by 1.8%

With one anti-series pair biased at 0.25 V, the C-V rose by 118 fF within about 0.25 V of
tune, with a small-signal slope of up to 800 fF/V. The oscillation averages the C-V over the
swing, so at VTUNE = 0.6 V the transient ran 1.8% below the open-loop zero-phase frequency at
ss_cold, against the 1% row.

Fix: five anti-series segments whose channels sit at 0, 1/4, 1/2, 3/4 and 1 of VREF (0.55 V),
from an rhigh divider with 3 pF on each tap, following the C-V linearisation by several
varactor bias voltages in the tri-band WLAN VCO paper of Yu, Ahn and Moon (section 2). The
largest slope is now 188 to 221 fF/V and the large-signal capacitance at 0.6 V is within 3 fF
of the small-signal one at every corner (tank bench).
