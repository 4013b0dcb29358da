CABO design review
==================

The plan was reviewed before any circuit existed, against the specification alone, by
working concrete cases by hand from the kit's model parameters. A second reading of the fixed
plan added cases 10 to 12, and a reading of the first cut's netlists and waveforms, with AC
runs of copies of its sign-off netlist, added cases 13 to 18. A reading of the first drawn
core and of the plan for the model, by nodal algebra, a linear half-circuit model and hand
runs of copies of its sign-off decks, added cases 19 to 26. A reading of the plan for the quiet bias,
the prescaler and the calibration added cases 27 to 31, of which 29 to 31 concern the quiet bias
and are below. Case 32 came from running the power row at every band code. Every case below held for the plan it was found in. The table
keeps each failing case, its severity, what was changed, and the row, test or run that now
covers it. Rows named here are sign-off rows of ``signoff/cabo.toml`` and its locked limits,
and their figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Breaking only Q1's base leaves Q2's loop closed, so the bench read A/(2-A): a true
       4.2 dB showed as 13 to 15 dB, and the zero-phase point sat 0.6 to 1.4% off the
       oscillation.
     - high
     - Both pairs are broken at once with equal and opposite drives, and the tank is loaded
       by a copy of each pair's base current (``benches/openloop.inc``). An in-phase run at
       every code checks the common mode.
     - rows ``tran_agreement`` (codes 0, 3, 7; missed at codes 3 and 7, see the pending
       list) and ``common_mode``
   * - 2
     - Code 0 at ss_cold with 2 x 3 mA gave 1.4 dB of loop gain at 85 C.
     - high
     - 5 mA a side on 40 emitters, C1 1.36 pF and C2 2.06 pF plus the tail's capacitance,
       and 0.9 ohm of emitter resistor so that it adds no loss in series with the tail's
       drain capacitance.
     - row ``loop_gain`` (ss_cold at -40 and 85 C, every code at both tune ends), figure
       ``openloop.q_min``
   * - 3
     - Start-up took 22 ns at ss_cold code 0 from a kT/C-sized kick, and never came at ss
       hot.
     - high
     - Core current as in case 2. The transients start from a seeded Gaussian current
       across the tank sized from the open-loop bench's ``.noise`` (``tank_noise_pa``),
       never from ``.ic``.
     - row ``startup`` (codes 0, 3, 7); at the ss, 85 C crossing, code 0 starts in 10.1 ns
       (the tran run of row ``output_ss_hot``)
   * - 4
     - With the bases at VDD, the emitter node and its junctions moved 0.24 V over the
       supply range and pushed 15 to 25 MHz/V.
     - high
     - The coil's centre tap is regulated to Vbe + 0.137 V of a replica (``cabo_tap``), so
       the emitters do not follow VDD. The enable switch sits under the tail, out of the RF
       path, since its on-resistance follows VDD (``doc/notes/supply-pushing.md``).
     - rows ``pushing`` and ``tap_stability``
   * - 5
     - The 0.35 V base swing was out of reach, and the buffer sized from it gave -23 dBm at
       ss_cold.
     - medium to high
     - The swing is budgeted from the current, and the buffer is sized from the smallest
       emitter swing. Its input divider and 15 ohm of degeneration keep it near linear at
       the largest swing, so its current stays near 2.2 mA a side.
     - rows ``output`` (codes 0, 3, 7), ``output_ss_hot`` and ``power``
   * - 6
     - VREF and the varactor's bias resistors frequency-modulate the carrier to about
       -105 dBc/Hz at 1 MHz.
     - medium
     - VREF is filtered at 67 kHz and the tune node is fed through under 1 kohm. The
       model's term for this noise comes with the model.
     - row ``phase_noise`` (pending until the model is built)
   * - 7
     - At ff_hot the cap_cmim corner moved the bottom of the range to 5.11 GHz.
     - medium
     - Coverage is 4.86 to 6.15 GHz at tt on the extracted core, with the coil re-centred
       to 0.836 nH after drawing (``doc/notes/drawn-core.md``).
     - rows ``coverage_low`` and ``coverage_high`` at every corner; the crossing runs on the
       extracted core leave 0.46% at the bottom (ff, -40 C) and 0.47% at the top (ss, 85 C)
       (``doc/notes/crossing-runs.md``)
   * - 8
     - At ss_cold the band overlap of codes 0 and 1 was 50 to 54 MHz before mismatch.
     - medium
     - A 61 fF step and a varactor span of at least 118 fF.
     - rows ``overlap`` and ``overlap_mismatch`` (10 samples)
   * - 9
     - Code 000 gave the highest frequency, against the pin table.
     - low
     - A bit at 1 switches its capacitor out.
     - the overlap measurement fails unless every code lies above the one before
   * - 10
     - Driving the base against ground includes the emitter follower's own feedback, so no
       current gives 6 dB, and the zero-phase point lies 4 to 5% above the oscillation.
     - high
     - The loop is broken at the base-emitter junction, as in the Anderson paper's open-loop
       design: each base takes v(be) from its own emitter plus the test source.
     - rows ``loop_gain`` and ``tran_agreement``
   * - 11
     - With the gates at VREF (0.7 V) and the channel at VTUNE, the varactor tunes only
       below about 0.5 V, and no row sees it.
     - high
     - The gates are joined at the tune node and the channels sit at low levels set from
       VREF, which centres the C-V near mid-range. Kvco is therefore negative.
     - row ``upper_half_tuning`` and the tank bench's C-V slope
   * - 12
     - The enable edge and the start of oscillation kick the filtered tail bias, and the
       30 ns transient calls the disturbed amplitude final.
     - medium
     - A second transient starts with ENABLE high from its operating point and gives the
       settled amplitude, frequency and power. The VBT filter holds 54 pF, and a 1 pF
       cap_cmim from ENABLE to VBT gives back the charge that the tails take at the edge.
     - rows ``startup``, ``output`` and ``power``; figure ``tran.edge_amplitude_pct``
   * - 13
     - The open-loop fixture loaded the tank with a copy of the base current that the unit
       drive draws, a quarter to a fifth of what the returned voltage draws, so the
       zero-phase point read 3% high at tt, code 3.
     - high
     - A second core in the fixture has its bases on the tank and its other pair terminals
       held at the first core's voltages, so its bases draw the closed loop's base current
       at every frequency. The transient then lies about 2% above the corrected point; the
       core was re-balanced with fewer emitters and 0.4 ohm of degeneration
       (``doc/notes/openloop-base-load.md``, ``doc/notes/transient-below-zero-phase.md``).
     - rows ``tran_agreement`` (codes 0, 3, 7; met once the open-loop fixture returned the
       base current, ``doc/notes/rebalance-after-the-redraw.md``) and ``coverage_low``,
       ``coverage_high``, ``overlap``
   * - 14
     - With the bench corrected the loop gain at ss, 85 C, 1.08 V, code 0 had little margin,
       and the tail sat at the knee of saturation.
     - high
     - The centre tap's offset is set by an rsil resistor, so it rises with temperature:
       0.15 V at ss, -40 C, where the pass device keeps 48 mV, and 0.21 V at ss, 85 C,
       where the tail needs the headroom. A fixed rise of the offset put the regulator into
       dropout at ss, -40 C. Wider bank switches were tried and dropped, because their off
       capacitance moved the top of the range under 5.91 GHz at ss.
     - rows ``loop_gain`` (6.71 dB on the schematic before drawing), ``loop_gain_mismatch``,
       ``tap_stability``
   * - 15
     - The 25 kohm on each varactor channel node put about 20 nV/rtHz on it at 1 MHz, about
       -104 dBc/Hz of frequency modulation at 5.85 GHz.
     - medium
     - 6.5 kohm rppd on the channel nodes, 10 pF on the divider taps and a filtered copy of
       VREF for the top segment: -110 dBc/Hz for the channel nodes and taps, at 0.2 dB of
       loop gain (``doc/notes/varactor-channel-noise.md``).
     - row ``phase_noise`` (pending until the model is built, which takes each node as a term)
   * - 16
     - The oscillation runs in class C: the emitters rise 0.4 V above the operating point at
       code 7 and the bases peak 0.4 to 0.6 V above VDD there.
     - medium
     - Not fixed yet. The rsil tap and the smaller pair bring the base peak at tt, code 7 to
       0.35 V above VDD on the extracted core (0.48 V at ff, -40 C, 1.08 V); an amplitude
       control is the lever that is left.
     - figure ``tran.base_peak_v`` at codes 0, 3 and 7, printed at every corner
   * - 17
     - The 0.9 ohm rppd between the emitter and the tail degenerated nothing.
     - low
     - The rppd now sits between the npn13G2 emitters and the emitter node, as 0.4 ohm of
       degeneration, which brings the transient nearer the small-signal zero-phase point.
     - the reason beside the device and the README (the planted fault that lengthened it
       in the schematic alone gave way to one in the bias, since LVS of the drawn core
       catches a schematic-only change first)
   * - 18
     - ``make typ`` ran three cases and exited 1 on the agreement row.
     - low
     - ``make typ`` runs the tt case alone and prints start-up, frequency and output level
       from sign-off's table, exiting 0 when those three rows are met.
     - running ``make typ`` after each change
   * - 19
     - The tank ran on TopMetal2 straps 422 um from the coil's port down to the pair, 0.34 nH
       that no simulation saw. With it put in by hand, code 7 fell 7.7% and codes 0 and 3
       split into two tones.
     - high
     - The tank is redrawn at the port. The bank sits on the axis at the top edge between
       the pair's halves, whose C1 and bases are at the top edge too. The varactor, whose
       bias filters would otherwise sit between, has its own TopMetal2 feed (TVP, TVN) to
       the top edge, and its estimated inductance and resistance are in ``spice/cabo.sp`` in
       every run. What stays inside the core is estimated by ``layout/wiring.py`` and put
       into copies of the CI decks by ``make wiring`` (``doc/notes/drawn-core.md``).
     - rows ``coverage_low``, ``coverage_high``, ``overlap``, ``tran_agreement`` on the
       redrawn core, and the recorded ``make wiring`` runs at ss_cold and ff_hot
   * - 20
     - The emitter leg reached the emitter node through 1 um Metal3 straps and two via2 cuts
       a head, 0.3 to 0.5 ohm beside the 0.4 ohm resistor, unsimulated.
     - high
     - The resistor is drawn as 32 stripes in two columns beside the npn13G2 column, each
       head under a bar with 60 cuts a level, up to planes directly above; about 0.06 ohm a
       side remains, estimated.
     - row ``loop_gain``, and the recorded ``make wiring`` runs
   * - 21
     - The open-loop fixture's load core absorbed its base current in the source that held
       its emitter, so the emitter node never got the base current that the closed loop
       gives it; the fixture did not reproduce the closed loop even when closed on itself.
     - high
     - The load core's whole base current is copied into EMP through a DC block. The
       openloop bench closes the fixture on itself and prints the largest node-voltage
       difference against the closed loop (``doc/notes/openloop-base-load.md``).
     - rows ``openloop_closure``, ``loop_gain``, ``tran_agreement``, ``coverage_low``,
       ``coverage_high`` and ``overlap``
   * - 22
     - A model fitted to small-signal runs lands on the small-signal frequency, which the
       class-C transient exceeds.
     - high
     - The model takes only the tank from small-signal runs and the pair's large-signal
       correction from runs that hold TP - TN to a sine at seven amplitudes and two
       frequencies (its describing function), and solves for the frequency and amplitude
       where the whole admittance is zero (``cabo/model.py``, ``doc/notes/model.md``).
     - row ``model_agreement`` of the model bench; ``test_fundamental_of_a_hard_limiter`` and
       ``test_drive_admittance_of_a_known_capacitor_and_resistor``
   * - 23
     - C2's return crossed the core through a 2.5 um Metal5 strap and the pair's 3 um rail,
       about 3 ohm a side; by hand this took the least loop gain from 6.40 to 4.73 dB.
     - high
     - The two C2 face each other across the bank and their ground plates are joined under
       it by one Metal5 and TopMetal1 bar, tapped to VSS at the axis; its resistance and
       inductance are estimated in ``layout/wiring.py``.
     - row ``loop_gain``, and the recorded ``make wiring`` runs
   * - 24
     - Bringing C1 out on the base ports would put it across the open-loop drive and take the
       Colpitts feedback out of the emitter node.
     - high
     - BP and BN stay the bases alone; C1 is on TP and TN at the top edge. A C1 on the driven
       port would take its current from the drive and not the tank, so the closed fixture
       would no longer match the closed loop.
     - row ``openloop_closure``
   * - 25
     - A model whose tank came from the schematic leaves would miss the extracted wiring,
       which moved the frequency 2 to 5%.
     - high
     - The model bench measures the tank by AC runs of the whole VCO with the extracted core
       at TP and TN, every code and tune step, and takes the coil of ``spice/cabo_coil.sp``
       out by its known admittance; the varactor's feed and the coil feed's wire loads stay in.
     - row ``model_agreement``; ``test_extra_tank_capacitance_moves_the_frequency_by_its_known_amount``
   * - 26
     - Adjacent codes overlap, so phase noise read at one code could be the better of two.
     - low
     - The model bench finds every code and tune where the model puts 5.85 GHz, runs the
       noise at each, and prints the worst and each point's figure.
     - row ``phase_noise``; ``test_worst_point_in_either_order``
   * - 29
     - Slower bias filters settle slower: a calibration that counted soon after IREF starts
       would read a frequency still far from its final value.
     - high
     - The model bench runs the whole VCO from IREF's step for 8 ms and gives the time until
       the frequency, by the measured sensitivity of each bias node, stays within 10 MHz of its
       final value; the datasheet prints it at each corner. No fast-charge path was built:
       switches across the tap filters left the divider's slowest mode at about 0.5 ms, and a
       timer long enough needs MIM that the kit's chip total does not leave
       (``doc/notes/varactor-bias-filters.md``).
     - figure ``model.settle_us``; ``test_settling_of_a_known_exponential`` and ``test_a_record_that_never_settles_fails``
   * - 30
     - Filtering VREF alone cannot bring the 100 kHz terms to their target, because each
       tap's own 1 Mohm into 10 pF carries 20 nV/rtHz at 100 kHz.
     - high
     - Each tap now has its own 12 Mohm rhigh into 15 pF behind the divider, and VBT's filter is
       2 Mohm into 36 pF instead of 40 kohm into 54 pF. VREF's remaining 100 kHz term is the band
       bank's own dependence on VREF, which the varactor's filters do not reach.
     - row ``phase_noise_100k`` (model bench, every corner), with each term at 100 kHz printed
   * - 31
     - The 1 MHz term targets first planned did not add up to the total they were meant to give.
     - medium
     - The targets were tightened (CT -128, gates -126, each channel node -118, taps -124
       dBc/Hz); the model's total is now one noise run of the sum of every direct node's
       K v, so that correlated nodes add in amplitude. The diffusion run kept Leeson's
       constant at 2 F k T / P, so the lower total that a 6 dB lower constant would give is
       not available.
     - rows ``phase_noise`` and ``phase_noise_stretch`` on the correlated total at every corner;
       ``test_summed_nodes_add_in_amplitude_when_correlated_and_in_power_when_not``; ``make diffusion``
   * - 32
     - Power was judged at code 3 alone; the upper codes swing more, and the tails and buffer
       drew 26.0 mW at tt.
     - medium
     - The buffer's current is set by NMOS sources under RF-grounded emitters
       (``doc/notes/supply-power-at-the-upper-codes.md``).
     - rows ``power`` and ``power_tune_low``, every code
