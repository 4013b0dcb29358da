# Buffer current doubled under full drive

With the stronger core, the emitter swing reached about 0.2 V a side, and the common-emitter
buffer (10 ohm of degeneration, 1.35 pF input coupling) rectified it: its current rose from
3 to 4 mA a side and supply power at tt reached 30 mW against the 24 mW limit.

First fix: 0.35 pF input coupling, which with the base load halves the drive, 20 ohm of
degeneration, and 2.2 mA a side from the replica. Power at tt fell to 22.0 mW, but at the
ss, 85 C, 1.08 V crossing the whole VCO gave -15.8 dBm at code 0, under the -15 dBm row.

Second fix, kept: 0.6 pF input coupling and 15 ohm of degeneration (the replica's resistor
follows at 1:30). Code 0 at the ss, 85 C crossing gave -13.7 dBm and power at tt 22.6 mW in
runs by hand with the whole VCO's tran deck. After the enable switch moved under the tail the
sign-off run gives -12.8 dBm there (row output_ss_hot) and 21.8 mW at tt.

The voltage-biased stage gave way to current sources once supply power was judged at every
band code (`supply-power-at-the-upper-codes.md`).
