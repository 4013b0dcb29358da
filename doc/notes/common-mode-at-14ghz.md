# Common-mode loop gain above 0 dB near 14 GHz

After the pair grew to 40 emitters a side, the in-phase open-loop run showed a zero-phase point
near 14 GHz with +0.7 dB of gain at tt and +1.7 dB at ss_cold, so the common mode could
oscillate. The mode is the coil's common-mode inductance with the tank and the centre tap's
decoupling.

Fix: a 25 ohm rppd between the regulator's output and the coil's centre tap (`RCM` in
`cabo_tap`). It carries only the pair's base current. No in-phase zero-phase point remains
between 10 MHz and 20 GHz at any code; the row `common_mode` holds it.
