# Open-loop fixture stalled the transient

The tran bench carries an open-loop copy of the VCO for the zero-phase frequency of the same
code and tune. With that copy powered, one 10 ns transient took over 5 minutes and the second
run stopped with "timestep too small" in the copy's pair. The fixture's 1 H and 1 F (later
10 uH and 10 nF) close the loop at low frequency and make the copy stiff in the time domain.

Fix: the copy has its own supply, held at 0 V during both transients and raised for the AC
run only (`open_on` in `benches/tran.sp`). A whole tran run now takes about 1.5 minutes.
