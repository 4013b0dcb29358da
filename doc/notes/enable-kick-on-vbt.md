# Enable and start-up kick the tail bias

The tail gate bias VBT is filtered at about 70 kHz, so any charge pushed into it stays for
microseconds. Two kicks were found in the transient at tt:

- At the enable edge the tail's drain moves, and VBT rose 9 mV with the switch above the tail.
  With the switch under the tail, the tail's source falls about 0.42 V and VBT dropped 20 mV.
- When the oscillation grows, the tail's drain swings and its DC rises to about 0.3 V, which
  added another 4 to 10 mV.

In a 30 ns run the amplitude after the enable edge settled 24% above the one of a run that
starts with ENABLE high, so the first run cannot give the final amplitude.

Fix so far: the switch stays above the tail, the VBT filter capacitor went from 24 to 54 pF,
and the settled amplitude, frequency and power come from a second run that starts with ENABLE
high from its operating point. `tran.edge_amplitude_pct` prints the ratio of the two.

A dummy device driven opposite to the tail's source was tried for the switch-under-tail case.
It needs a driver that can move about 7 pF in a nanosecond, which the 0.55 V VREF rail cannot
supply, so it was dropped. The kick is still open.
