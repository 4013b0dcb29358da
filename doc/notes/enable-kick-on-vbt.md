# Enable and start-up kick the tail bias

The tail gate bias VBT is filtered at about 70 kHz, so any charge pushed into it stays for
microseconds. Two kicks were found in the transient at tt:

- At the enable edge. With the switch above the tail, the tail's drain moves and VBT rose
  9 mV. With the switch under the tail, the tail's source falls from about 0.42 V to 0 and its
  channel takes charge from VBT, which dropped 20 mV.
- When the oscillation grows, the tail's drain swings and its DC rises to about 0.3 V, which
  adds another 4 to 10 mV in both cases.

In a 30 ns run the amplitude after the enable edge settled 24% away from that of a run that
starts with ENABLE high, so the first run cannot give the final amplitude.

Fixes:

- The settled amplitude, frequency and power come from a second run that starts with ENABLE
  high from its operating point; `tran.edge_amplitude_pct` prints the ratio of the two.
- The VBT filter capacitor went from 24 to 54 pF.
- The switch went under the tail (for supply pushing, `supply-pushing.md`), and a 1 pF
  cap_cmim from ENABLE to VBT gives back the channels' charge at the edge. VBT now moves
  -0.8 mV at the edge at tt (22 and 30 um squares gave -5.9 and +4.8 mV), and the amplitude
  after the edge settles within about 4% of the settled run. The compensation scales with
  VDD, so its residue differs over the supply range.

Tried and dropped: a dummy device driven opposite to the tail's source. It needs a driver
that moves about 7 pF in a nanosecond, which the 0.55 V VREF rail cannot supply.
