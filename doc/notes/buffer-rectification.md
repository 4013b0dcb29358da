# Buffer current doubled under full drive

With the stronger core, the emitter swing reached about 0.2 V a side, and the common-emitter
buffer (10 ohm of degeneration, 1.35 pF input coupling) rectified it: its current rose from
3 to 4 mA a side and supply power at tt reached 30 mW against the 24 mW limit.

Fix: 0.35 pF input coupling, which with the base load halves the drive, 20 ohm of
degeneration, and 2.2 mA a side from the replica. The buffer now stays at its quiescent
current under drive, and the weaker output is -13.4 dBm at tt.
