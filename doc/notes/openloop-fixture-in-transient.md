# Open-loop fixture stalled the transient

The tran bench carries an open-loop copy of the VCO for the zero-phase frequency of the same
code and tune. With that copy powered, one 10 ns transient took over 5 minutes and the second
run stopped with "timestep too small" in the copy's pair. The fixture's 1 H and 1 F (later
10 uH and 10 nF) close the loop at low frequency and make the copy stiff in the time domain.

Fix: the copy has its own supply, held at 0 V during both transients and raised for the AC
run only (`open_on` in `benches/tran.sp`). A whole tran run now takes about 1.5 minutes.

## Unpowered copy tripled the transient's work

The unpowered copy still held two cores and a buffer (the open-loop VCO and the core that
draws its base load), so every transient evaluated three cores where one oscillates. On the
extracted core a tran run took about 5 minutes, and CI's 23 tran runs made most of its 39
minutes.

Fix: the copy and its supply stand inside `.if (open_on == 1)` in `benches/tran.sp`. ngspice
reads the deck again on the `reset` after `alterparam open_on=1`, so the copy enters the
netlist for the AC run alone, and the fixture's `load_on` switch is gone. At tt, code 3, on
the extracted core, the ENABLE-edge transient took 35 s against 134 s before (each with five
other runs on the machine), and the figures agree to the digits printed: 5.37261 GHz,
5.257 ns start-up, 1.526% against the zero-phase point.
