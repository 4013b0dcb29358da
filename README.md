# CABO

CABO is a 5 GHz LC voltage-controlled oscillator, hard IP in IHP SG13G2 for the WLAN radio of
an industrial controller chip. One core tunes all three U-NII bands, 5.15 to 5.85 GHz, from
1.08 to 1.32 V and -40 to 85 C. The core is a differential common-collector Colpitts of two
npn13G2 groups with the tank at the bases. Frequency is set by a 3-bit switched cap_cmim bank
and an anti-series sg13_lv NMOS varactor, split into five segments whose channels sit at
staggered levels so that its C-V is spread over the tune range. Because the varactor's gates
are on the tune node, Kvco is negative: frequency falls as VTUNE rises.

Each side's three npn13G2 (Nx=10) have their emitters joined through 0.4 ohm of rppd
degeneration to the emitter node, where C1, C2 and the tail meet. The degeneration, with the
small emitter count, keeps the base's share of the tank small, because the oscillation sees
only part of the base's small-signal capacitance.

The coil's centre tap is regulated to one Vbe of a replica plus an offset across an rsil
resistor, so the emitters and everything below them stay put when VDD moves. The offset rises
with temperature (0.15 V at ss, -40 C and 0.21 V at ss, 85 C), which gives the tails headroom
where the loop gain is least and leaves the pass device 48 mV at 1.08 V and -40 C. At ss and
85 C the tails sit at the knee of saturation, so the enable switches under them are 600 um
wide: every mV they drop comes off the loop gain there. A pseudo-differential
common-emitter buffer drives two AC-coupled 50 ohm loads. Each side's current, 2.0 mA, is set
by an NMOS current source under an emitter node held at RF ground by 3 pF, so the buffer's
current does not grow with the tank's swing at the upper codes, and its output limits there
instead. The tails do not hold their current that way: at the knee their lv NMOS gains about
20% of current as the emitters' mean rises with the swing, so supply power grows with the
code.

The bias network is quiet, because its noise frequency-modulates the carrier. The tap's error
amplifier runs a 40 uA input pair into 0.6 uA output branches, with a 20 pF Miller capacitor
across the pass device, so that CT carries a few nV/rtHz at 1 MHz. The varactor's gates sit
behind 50 ohm, and an 840 ohm and 0.86 pF damper to VSS keeps the common mode's loss at RF.
Each of the varactor's bias levels reaches its segment through its own 12 Mohm rhigh into
15 pF (a corner under 1 kHz), and the tails' gate bias VBT through 2 Mohm into 36 pF. The price
is time: the frequency settles within 10 MHz of its final value only several hundred
microseconds after IREF starts (the datasheet gives it at each corner), and the core holds
173,000 um2 of cap_cmim, just under the kit's 174,800 um2 for a whole chip.

```
            VDD
             |
  cabo_tap: CTR = Vbe + ITAP x RREF (rsil) --- 25 ohm --- CT
                                                |
      +--------- cabo_coil, 0.855 nH differential, Q 10, centre tap CT -------+
      |                                                                       |
      TP ---+-- cabo_bank (B2 B1 B0, 62 fF a step) ------------------------+-- TN
      |     +-- feed 0.15 nH -- TVP                           TVN -- feed --+   |
      |             cabo_varactor (VTUNE; 5 anti-series segments from VREF)   |
      |                                                                       |
   cabo_pair side P: 3 x npn13G2 (Nx=10), 0.4 ohm rppd      side N, mirrored
   to EMP, C1 to TP, C2 to VSS, NMOS tail (5.6 mA), enable switch
      |                                                                       |
      +-------------------------- EMP      EMN ------------------------------+
                                   |        |
      cabo_buffer: 3 x npn13G2 (Nx=10) a side, 5 ohm rppd, 3 pF to VSS, 2.0 mA NMOS source
                   from VBB, enable switch ---> OUTP, OUTN, 50 ohm each

  IREF --> cabo_bias --> VBT (tail gates, 1.8 kHz filter), VREF 0.55 V, VBB, ITAP
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply; VDD reaches the core on a spine at each side, and both must be joined to the supply |
| ENABLE | input | CMOS | high turns on core and buffer current |
| B2, B1, B0 | input | CMOS | band code; code 0 is the lowest frequency |
| VTUNE | input | 0 V to VDD | fine tune; frequency falls as VTUNE rises |
| IREF | input | 50 uA into the pin | reference current; the pin sits at 0.38 to 0.54 V. The frequency is final only several hundred microseconds after it starts (datasheet) |
| OUTP, OUTN | output | AC-coupled | each into 50 ohm to ground |

## Results

These figures are sign-off's table from the clean-clone CI run of commit b6ad7b9 (`.ci/run`,
8 cores, an empty HOME, a read-only copy of `shared/` beside it). The core is the extracted
layout: Magic's capacitance-only extraction of `build/layout/cabo_core.gds`, with each MOS's
fingers merged and the couplings under 1 fF grounded (`doc/notes/drawn-core.md`); the buffer is
its xschem netlist and the coil the lumped 0.855 nH model, with the estimated wire loads of the
coil feed and outputs and the estimated inductance and resistance of the varactor's feed
(`layout/wiring.py`), which every figure below includes. Sign-off labels the rows "on the
schematic" because the buffer has no layout. Phase noise, settling and the model's agreement
come from the model, fitted at each corner to block runs of that extracted core.
`doc/datasheet.md` is generated from the same run. The commits after b6ad7b9 change only
documents. The CI run of c530447, on the same circuits, gave the same figures.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Whole VCO in band, code 3, mid-tune, typical | 5.09 to 5.91 GHz | 5.324 GHz | tt | met |
| Whole VCO in band, code 3, mid-tune, every corner | 5.09 to 5.91 GHz | 5.169 GHz | ss_cold | met |
| Lowest open-loop zero-phase frequency | at most 5.09 GHz | 5.046 GHz | ff_hot | met |
| Highest open-loop zero-phase frequency | at least 5.91 GHz | 5.973 GHz | ss_cold | met |
| Least overlap of adjacent codes | at least 50 MHz | 112.9 MHz | ss_cold | met |
| Least overlap, 10 mismatch samples | at least 50 MHz | 141.1 MHz | tt | met |
| Transient against open-loop frequency, codes 0, 3, 7 | at most 1% | 0.80% | ff_hot, code 0 | met |
| Open-loop gain, every code and tune end, ss, 1.08 V, -40 and 85 C | at least 6 dB | 6.64 dB | 85 C | met |
| Open-loop gain, 10 mismatch samples (own row) | at least 6 dB | 8.47 dB | tt | met |
| Open-loop fixture closed on itself against the closed loop (own row) | at most 1% | 0.13% | ss_cold | met |
| Pushing, 1.08 to 1.32 V, code 3 | at most 20 MHz/V (stretch 10) | 7.71 MHz/V | ff_hot | met (stretch met) |
| Start-up to 90% of final amplitude, codes 0, 3, 7 | at most 20 ns | 6.99 ns | ss_cold, code 0 | met |
| Output of the weaker side into 50 ohm, codes 0, 3, 7 | at least -15 dBm | -12.2 dBm | ss_cold, code 0 | met |
| Output at ss, 85 C, code 0 (own row) | at least -15 dBm | -12.4 dBm | ss, 85 C | met |
| Output, 10 mismatch samples (own row) | at least -15 dBm | -11.4 dBm | tt | met |
| Peak Vce of any npn13G2 at 1.32 V | at most 1.5 V | 1.20 V | ss_cold | met |
| Supply power with buffer, typical, every code, VTUNE 0.6 V | at most 24 mW | 22.83 mW | tt, code 7 | met |
| Supply power with buffer, typical, every code, VTUNE 0 (own row) | at most 24 mW | 22.99 mW | tt, code 7 | met |
| Centre-tap regulator phase margin | at least 45 deg | 112.6 deg | ss_cold | met |
| Phase noise at 1 MHz from 5.85 GHz, model, every code and tune that reach it | at most -100 dBc/Hz (stretch -108 at tt) | -111.1 dBc/Hz | tt, code 7 | met (stretch met) |
| Phase noise at 100 kHz from 5.85 GHz, model (own row) | at most -86 dBc/Hz | -84.3 dBc/Hz | tt, code 7 | missed, pending |
| Model against the transient, code 3, VTUNE 0.6 V | at most 1% | 0.054% | tt | met |
| In-phase open-loop gain (own row) | at most 0 dB | -7.38 dB | ss_cold | met |
| IREF pin with 50 uA in (own row) | at most 0.9 V | 0.546 V | ss_cold | met |
| Code 3 tuning gain, upper half of VTUNE (own row) | at least 100 MHz/V | 113.7 MHz/V | ff_hot | met |
| Calibration logic's rows (bench, reset, route, slack at slow and fast) | as locked | not built | | pending |

Supply power at tt grows with the code from 20.88 mW (code 0) to 22.83 mW (code 7) at
VTUNE 0.6 V, and to 22.99 mW at code 7, VTUNE 0, where the tank swings most. The buffer holds
its current (4.29 mA at code 0 and 4.39 mA at code 7, VTUNE 0, by ammeters in copies of the
tran deck), so the growth is the core's, mostly its tails'
(`doc/notes/supply-power-at-the-upper-codes.md`).

The model's phase noise at 1 MHz is -111.1, -112.1 and -111.2 dBc/Hz at tt, ss_cold and
ff_hot. At the worst point (tt, code 7, VTUNE 0.78 V) Leeson's term (-116.1) and segment 5's
two channel nodes (-117.4 and -117.5) lead; the centre tap is at -134.3, the gates at -123.9 and
VBB, the buffer's bias, at -125.7. At 100 kHz the worst is -84.3 dBc/Hz at tt, -86.5 at
ss_cold and -84.9 at ff_hot against the own row's -86: Leeson's term is -90.7 there, and
VREF's path into the band bank (-89.6), which none of the filters reaches, leads the frequency
modulation. The frequency settles within 10 MHz of its final value 701, 734 and 177 us after
IREF starts at tt, ss_cold and ff_hot. The transient with a known white current across the
tank (`make diffusion`) confirmed the model's Leeson constant within 0.4 dB. The model lands
within 0.04 to 0.05% of the transient's frequency and 0.2 to 2.3% of its amplitude at the
three corners.

The drawn core has zero DRC errors in the kit's KLayout deck as `signoff` runs it (without
density and antenna rules) and matches its schematic in LVS (`signoff/cabo_core.toml`). That
deck's M1.e and Mn.e checks do not compare two wide lines, as test shapes show, and its M1.f,
Mn.f and TM2.bR are built the same way; a flat KLayout space check of those five rules on the
GDS of 94f4104, outside CI, finds no pair closer than they allow. Its area is 0.761 mm2, most
of it filter capacitors, and it holds 173,221 um2 of cap_cmim against the kit's 174,800 um2 a
chip (MIM.gR). `signoff/pending` lists what is not met or not built: the 100 kHz row, the
calibration's rows, the drawn buffer and prescaler, the model's planted fault, which the
quieter design no longer trips, and the term targets that the bias network still misses.
`doc/notes/` keeps each design failure with its cause and fix.

The capacitance-only extraction cannot see the rest of the core's wiring inductance and
resistance: the bank's strap, the emitter leg, C2's return, the tails' and switches' sources
and the collectors' supply. `make wiring` put their estimates into copies of the tt, ss_cold
and ff_hot decks and model bench runs of 696a890's circuits outside CI. Every row that those
benches judge stays met, with 6.17 dB of loop gain at ss, 85 C, the top of the range at
5.912 GHz, 2 MHz over the row, and -110.0 dBc/Hz at 1 MHz at tt; the model's 100 kHz figure
at ff_hot, a row already missed, falls from -84.9 to -81.2 dBc/Hz (`doc/notes/drawn-core.md`). The
estimates were measured on the drawing of f18f13b, and an XOR of every layer shows the pair,
the bank, the top-level straps and the varactor's feed unchanged since then, but for the bank's
two Metal1 VSS straps, 0.1 um narrower, which are in none of the estimated loops. The crossings
(ss at 85 C, ff at -40 C and 1.08 V) were rerun for the changed blocks
(`doc/notes/crossing-runs.md`); every row they judge holds.

## Model

`cabo/model.py` predicts frequency and amplitude against band code, tune, supply and
temperature, and estimates phase noise. The sign-off bench `model` (`cabo/modelbench.py`,
decks in `benches/model/`) simulates its own block runs of the extracted core at each corner:
AC runs of the whole VCO at TP and TN for the tank (every code, VTUNE 0 to 1.32 V in 0.12 V
steps), transients that hold TP - TN to a sine at seven amplitudes and two frequencies for the
pair's describing function, the same at the supply ends and at a second temperature, and one
transient of the whole VCO at the tran bench's code 3 and 0.6 V, which the model is held to.
The model solves for the frequency where the coil's, the core's and the pair's susceptances
cancel and the amplitude where the conductances do. The pair is needed because the class-C
pair shows far less capacitance than its small-signal model: at tt, code 3, the small-signal
resonance is at 5.80 GHz and the oscillation at 5.33 GHz (`doc/notes/model.md`).

Phase noise is an estimate, since ngspice has no periodic noise analysis:

    L(df) = 10 log10[ (2 F k T / P) (1 + (f0 / (2 Q df))^2) (1 + fc / df) + FM(df) ]

Leeson's term takes the open loop's loaded Q, the tank power from the solved amplitude and the
loaded tank's conductance, the noise factor from `.noise` of the open loop and the flicker
corner from the emitters' noise. Its constant, 2 F k T / P, is four times (6.0 dB above)
Leeson's original form, 0.5 F k T / P, as Anderson's equation (10) writes it. `make diffusion`
decides between them with the transistors: the whole VCO at tt, code 7, with a seeded white
current of known density across the tank, whose phase diffusion over six seeds gave
-91.8 dBc/Hz at 1 MHz for that current against -92.2 from the model's form and -98.2 from the
original (`doc/notes/phase-noise-estimate.md`), so the model keeps its form.

FM is the frequency modulation by every low-frequency node that moves the frequency. Each
node's own term, (K v_n)^2 / (2 df^2) with K measured and v_n from `.noise`, is kept as the
breakdown; the total comes from one `.noise` run of a source that sums K_i v_i over the nodes
that act on the varactor, the pair and the buffer directly (the gates, the ten channel nodes,
CT, VBT, VBB, which sets the buffer's current and so its load on the emitters, and VREF's path
into the bank), so that a noise seen at two nodes adds in amplitude. The bench
finds every code and tune where the model puts 5.85 GHz and prints the worst at 1 MHz and,
on its own, at 100 kHz. Below the offset where the total crosses the beta line,
4 ln 2 / (pi^2 df), the small-angle estimate does not hold, and the datasheet shades it.
The bench also runs the whole VCO from IREF's step for 1 ms and gives the time until the
frequency, by the same sensitivities, stays within 10 MHz of its final value.

`make model` prints the model's table at a corner; `doc/model-curves.md` records the tuning
curves of every code in twentieths of VDD at the three corners from the model bench of a CI
run, and
`doc/datasheet.md`, with its plots, is generated by `make datasheet` from a sign-off run.

## Use

Sign-off needs the `signoff` command, which is on this machine and not part of the project,
with ngspice 45, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that fails is on the pending list.

Set-up, once:

    python3 -m pip install -r requirements.txt

The main job, a 30 ns transient of the whole VCO at typical with ENABLE rising at 1 ns, which
prints start-up, frequency and output level as sign-off's table gives them:

    make typ

It runs the tt case alone (code 3, 1.2 V, 27 C) and exits 0 when those three rows are met;
`build/runs/typ.log` has the whole of the run, the other rows of the tran bench included.

Tests of the measurement code:

    make test

| Target | What it runs |
|---|---|
| `make` | netlists every xschem leaf cell into `build/xschem`, the core's schematic into `build/cabo_core.spice`, and draws the core into `build/layout/cabo_core.gds` |
| `make extracted` | Magic's extraction and LVS of the core, and its fingers merged into `build/extracted/cabo_core_merged.spice`, the netlist the benches simulate |
| `make layout` | `make extracted`, the tran bench at tt on the extracted core, and `doc/layout.png` |
| `make typ` | the tran bench at tt, code 3 (`BAND=` picks another code) |
| `make corners` | the tran and openloop benches at tt, ss_cold and ff_hot |
| `make crossings` | each block's shortest bench at ss, 85 C and at ff, -40 C, 1.08 V |
| `make wiring CORNER=ss_cold` | the openloop, tran and model benches at one corner, then again with the estimated wiring that the extraction cannot see put into copies of their decks and of the model's block runs (`layout/wiring.py`) |
| `make openloop BAND=3` | the open-loop sweep at tt, and a table of one code's zero-phase frequencies, loop gain and loaded Q, a row per case |
| `make pushing VTUNE=0.6` | frequency at 1.08 and 1.32 V, at tt |
| `make signoff` | `signoff run signoff/cabo.toml`, as CI does |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off run (`RUN=` another run folder, `SOURCE=` the run's origin for the header); runs `make signoff` first where there is none |
| `make diffusion` | the whole VCO at the model's worst 5.85 GHz point at tt with a seeded white current across the tank, six seeds of 430 ns, and its phase diffusion against the model's Leeson form for the same current (about 40 minutes on 6 cores; outside CI) |
| `make model` | the model bench at tt (`CORNER=` another corner, or several with commas): the model's frequency and amplitude of every code at VTUNE 0, VDD/2 and VDD, Kvco, overlap, code 3 across supply and temperature, and the phase noise at 100 kHz, 1 MHz and 10 MHz with every term; the tuning curves in twentieths of VDD go to `build/runs/model/curves_CORNER.md` |

## Layout

Magic draws the core from one script, `layout/cabo_core.tcl`: it draws the leaves with the
kit's devices, places them on the differential axis and wires them by explicit coordinates,
which its drawing procedures take as expressions. The core is 558 by 1364.4 um, 0.761 mm2
(0.623 mm2 before the quiet bias); the tap's and varactor's filters made it 248 um taller.
The coil's port (TP, TN and CT) is on the top edge. The bank sits on the axis right under it,
between the two halves of the pair, whose C1 and bases are at the top edge too; the pair's
C2 plates face each other across the bank's lower half and are joined under it by one
Metal5 and TopMetal1 bar tapped to VSS at the axis. The varactor, tap and bias follow down the
axis, where only low-frequency nets run. The varactor's RF segments lie 150 um below the top
edge, under its own bias filters' channel, so it has its own TopMetal2 feed to the top edge
(ports TVP and TVN), and `spice/cabo.sp` puts that feed's estimated inductance and resistance
in front of it in every run. `layout/picture.py` draws `doc/layout.png` (generated by
`make layout`).

![cabo_core](doc/layout.png)

Every bench simulates the extracted core: Magic's capacitance-only extraction with each MOS's
fingers merged again by `layout/merge_fingers.py`, since finger-by-finger devices made the
benches ten times slower and added the model's edge effects to every finger
(`doc/notes/drawn-core.md`). Simulate the core with its fingers merged (`make extracted`):
the kit's MOS model divides its outer fringe capacitance by ng, so a finger-by-finger netlist,
such as Magic's extraction or a chip's top-level extraction writes by default, counts it once
per finger and reads the frequency low enough to miss the band's top edge at ss, 85 C. The coil
feed and the output routing outside the core keep estimated wire loads. The extraction sees
capacitance only: the inductance and resistance of the core's RF wiring are estimated by
`layout/wiring.py` from the drawn geometry (Grover's formulas for bars, the kit's sheet and cut
resistances), and `make wiring` shows what the part that no bench simulates does to each
figure (`doc/notes/drawn-core.md`). `signoff/cabo_core.toml` holds the core alone: DRC, LVS,
extraction and its row `core_function`.

CI (`.ci/run`) installs what it uses, builds the netlists, draws and extracts the core, runs
`make test`, runs `signoff run` on each configuration in `signoff/` and prints
`signoff/pending`. In a clean clone on 8 cores with an empty HOME and a read-only copy of
`shared/` beside it, the CI run of b6ad7b9 took 2001 s and exited 0 (`signoff/cabo.toml`
SIGNOFF OPEN on its pending rows, `signoff/cabo_core.toml` SIGNOFF PASS): 1173 s for the
benches, of which the model bench at three corners is most, and 636 s for the two circuit
faults.

## Planted faults

Each is a patch that sign-off applies to a copy of the project, rebuilds and reruns; its
first lines say that it is a deliberate test bug.

| Fault | Patch | Must fail |
|---|---|---|
| Tail mirror's reference drawn and netlisted with two fingers, halving the tail current | `tests/faults/tail_reference_doubled.patch` | row `loop_gain`: 2.33 dB at ss, 85 C and 4.11 dB at -40 C in the CI run of b6ad7b9 |
| Varactor's feed kept a TopMetal2 space from the varactor's tank buses, which are left off TVP and TVN | `tests/faults/tank_strap_misses_varactor.patch` (in `signoff/cabo_core.toml`) | `lvs`, caught in the same run |
| Varactor's channel resistors drawn and netlisted in rhigh instead of rppd, about 34 kohm instead of 6.5 kohm | `tests/faults/channel_resistors_rhigh.patch` | row `phase_noise` (model bench): -97.8 dBc/Hz at tt in the CI run of 70b9aa2; with the quiet bias the row has 11 dB to spare and the fault no longer fails it, so it stands in `signoff/pending` |

The first circuit fault used to lengthen the pair's emitter resistors in the schematic alone;
with the drawn core that is caught by LVS before any row, and the pair's layout script can't
draw a resistor ten times longer in place, so it gave way to the tail mirror's. Three other
slips were tried for the fault that moves a model figure before the channel resistors' kind
(`doc/notes/model.md`).

## Benches

| Bench | What it does | Figures |
|---|---|---|
| `tran` | two 30 ns transients of the whole VCO: ENABLE rising at 1 ns, then ENABLE high from the operating point for the settled state; the open-loop AC of the same code, whose fixture enters the netlist for the AC run alone | freq_ghz, startup_ns, pout_dbm, vce_peak_v, base_peak_v, power_mw, f_error_pct |
| `openloop` | both pairs broken at the base-emitter junction with opposite drives, each base's load drawn by a second core whose bases sit on the tank and whose whole base current is copied into the emitter node; every code at both tune ends and mid-tune; code 3 in tenths of VDD; in-phase runs; `.noise` of the tank; the fixture closed on itself against the closed loop | f_low_ghz, f_high_ghz, overlap_mhz, gain_min_db, q_min, cm_gain_max_db, upper_half_mhz_per_v, closure_residual_pct |
| `pushing` | two transients of code 3 at VTUNE 0.6 V, at 1.08 and 1.32 V | pushing_mhz_per_v |
| `stability` | the centre-tap regulator's loop, broken at the pass gate | phase_margin_deg |
| `bias` | the bias cell with the real tails and the buffer as loads | iref_pin_v, tail_ma, vref_v |
| `core` (configuration `cabo_core`) | the core with the coil and the buffer, code 3, mid-tune, one 30 ns transient with ENABLE high | freq_ghz |
| `buffer`, `tank` | the buffer on a sine drive; the bank and varactor C-V at 5.5 GHz | pout_dbm; capacitance, slope and Q |
| `model` (command) | block runs of the extracted core at the corner (tank AC, driven transients, open loop, low-frequency noise and sensitivities, one transient of the whole VCO), the model's fit and its figures; writes `model.json` | pn_1mhz_dbc, f_agree_pct, amp_agree_pct, each point's phase noise and each term at 1 MHz |

ngspice's devices are silent in transient, so the tran and pushing benches inject a seeded
Gaussian current across the tank, sized from the open-loop bench's `.noise` figure at tt.
Frequency, amplitude, start-up, loop gain, loaded Q and overlap are measured by the Python
package `cabo/` from the tables the decks write.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: cabo_pair, cabo_varactor, cabo_bank, cabo_bias, cabo_tap, cabo_buffer |
| `layout/` | the core's Magic script, the finger merge of its extraction, its picture and the wiring estimate |
| `spice/` | cabo_coil (lumped coil), cabo_core and cabo (hand-written levels) |
| `benches/` | ngspice decks and their shared pin drive and open-loop fixture; `benches/model/` holds the model bench's block runs |
| `cabo/` | measurement code run after the decks, the model and its bench, the tables of the make targets and the datasheet generator |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review table, design notes, and the datasheet with its plots (generated by `make datasheet`) |
| `tests/` | tests of the measurement code, the model, the datasheet's readers, the finger merge and the wiring estimate; planted faults |

References: J. R. Anderson, "Design of a Low-Voltage 5 to 6 GHz Voltage-Controlled Oscillator
for 802.11 Applications" (open-loop design, Colpitts equations); Y.-J. Yu, T.-W. Ahn and
Y. Moon, "Design of CMOS LC VCO and Prescaler for Tri-band WLAN Applications" (translated
title; C-V linearisation by several varactor bias voltages, section 2).
