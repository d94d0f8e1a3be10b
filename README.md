# Andecap

Andecap is a switched decoupling-capacitor hard macro for the 1.8 V core rail
of a SKY130 motor-control microcontroller. Two 100 pF MIM halves sit in
parallel across the rail at rest. When the rail droops by V_SW below its own
low-passed level, the halves are linked in series through a metered switch
and return charge to the rail, and they return to parallel once the rail
recovers. The droop is found by racing two matched delay lines, one
supplied from the filtered rail and one from the raw rail, on every edge
of a doubled clock, and V_SW is trimmed on each die to 40 mV through a
5-bit code.

Every block is a transistor-level schematic. The detector is drawn in
Magic from the kit's device generators (layout/andecap_detector.tcl, plot
in doc/layout.png) and passes DRC and LVS, and every macro bench simulates
its extraction; the array is still a schematic. A real-number
SystemVerilog model of the detector and array (model/andecap.sv) takes its
parameters from block runs at each corner and carries the resonance sweep.
On the extracted detector the macro does not yet meet its main rows
(section 2). The datasheet (doc/datasheet.md) gives the pins, operating
conditions and characteristics at every corner, and the design notes
(doc/notes.md) hold the block results against their budgets and every
design failure met.

## 1 Block diagram

CLK launches both lines through the doubler, IBIAS sets their bias and the
array's bias IBA, and CODE[4:0] sets the filter resistance. Every decision
of the comparator writes one set-reset state, and DUMP, an early copy of
it, starts the array's dump.

```
                          VDD (protected rail)
      +------------------+-------------------+---------------------+
      |                  |                   |                     |
+-----+------+     +-----+------+            |              +------+------+
| filter     |     | variable   |<-- FORCE   |              | array       |
| R(code)    |     | line       |<-- TEST    |              | 2 x 100 pF  |
| 40 pF MIM  |     +--+-----+---+            |   SW, DUMP   | metered S3  |
| bias, IBA  |        ^     | INP, INN  +----+--------+---->| slow return |
+-----+------+        |     +---------->| comparator  |     +------+------+
      | VFILT, VBP    | CLKD            | 2 latches   |            ^ IBA
      |   CLK ---->+--+------+          | one state   +-----> pin SW
      |            | doubler |          |             |
      |            +--+------+          |             |
+-----+------+        | CLKD            |             |
| constant   |<-------+                 |             |
| line       +------------------------->|             |
+------------+   CKP, CKN               +-------------+
```

The cells are listed below. andecap_detector and andecap are wiring-only
parents.

| Cell | File | Contents |
|---|---|---|
| andecap_filter | cells/andecap_filter.spice | poly base and PMOS bank R(code), hysteresis segment, 40 pF, bias mirror and replica, IBA, start-up assist |
| andecap_doubler | cells/andecap_doubler.spice | quarter-period RC delay, XOR and driver for both lines |
| andecap_delay_line | cells/andecap_delay_line.spice | supply select, one starved half-line for each clock edge, buffers on the line's own supply |
| andecap_comparator | cells/andecap_comparator.spice | two split-tail latches, one set-reset state, clock-loss clear, hysteresis load, SW, SWB and DUMP |
| andecap_array | cells/andecap_array.spice | MIM halves, S1, S2, series link S3 metered from IBA, metered refill, early dump drive |
| andecap_detector | cells/andecap_detector.spice | filter, both lines and comparator |
| andecap | cells/andecap.spice | detector and array |

The macro pins are listed below.

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V rail (1.62 to 1.98 V) and ground |
| CLK | input | 500 MHz clock |
| IBIAS | input | 10 uA bias current sunk by the macro |
| CODE4 to CODE0 | input | trim code, V_SW rises with code |
| TEST | input | 1 feeds the variable line from FORCE |
| FORCE | input | variable line supply in test mode |
| SW | output | 1 while the series link is driven |

## 2 Results

Two configurations sign the IP off. signoff/andecap.toml holds the
specification's rows on the macro, with the detector extracted and the
array on its schematic; signoff/andecap_detector.toml checks the drawn
detector (DRC in KLayout and Magic, LVS, extraction) and trims it alone.
The table gives, for each row, the figure on the extracted detector from
`taskset -c 0,1 bash .ci/run` on a clean clone of 5cf9ed4, on two cores,
which read every row as the same run on 759b656 did and adds the model
(the circuits and layout are those of 80f0229; since then only the
benches, their Tcl and the model changed), beside the extracted figure of
80f0229 (`signoff run` of both configurations), that of the first drawn
detector (ecb5d44) and the figure of the schematic of the latency
revision (with estimated wire loads, `bash .ci/run` at 95f9c5c). The
limits are the specification's.

| Row | Limit | Extracted, 5cf9ed4 | Extracted, 80f0229 | Extracted, ecb5d44 | Schematic (latency revision) | Met |
|---|---|---|---|---|---|---|
| suppression_typical (tt) | at least 3 dB | 3.33 dB | 3.35 dB | 1.29 dB | 4.62 dB | yes |
| suppression (tt, slow, fast) | at least 3 dB | 3.33, 1.25, 3.37 dB | 3.35, 1.25, 3.36 dB | 1.29 dB, no value, 1.34 dB | 4.62, 3.74, 4.11 dB | no (slow) |
| loop_settles | 0 toggles | 0 at every corner | 0 at every corner | 0, no value, 0 | 0 | yes |
| trim_landing (18 samples) | 35 to 45 mV | 16 land at 37.5 to 45.0 mV (fast sample 1 at code 0); 47.0 (fast) and 47.0 mV (slow) at code 0 | 15 land at 39.0 to 40.5 mV; 45.5, 47.0 (fast) and 47.0 mV (slow) at code 0 | tt 39.0 to 61.0, fast 40.0 to 92.5 mV, slow no threshold | 38.0 to 43.0 mV | no |
| held_over_temperature | 28 to 52 mV | 35.0 and 43.5 mV | 35.0 and 43.5 mV | 48.5 and 41.0 mV | 35.5 and 44.5 mV | yes |
| code_monotonic | step at least 0 mV | 0.4 mV (0.1 mV steps) | 0.45 mV | -0.35 mV | 0.50 mV | yes |
| code_span_low | at most 20 mV | 19.2 mV | 19.15 mV | 21.15 mV | 18.2 mV | yes |
| code_span_high | at least 75 mV | 90.5 mV | 90.45 mV | 141.55 mV | 81.15 mV | yes |
| code_step | at most 8 mV | 10.5 mV | 10.55 mV | 17 mV | 7.45 mV | no |
| offset_sigma (20 samples) | at most 4 mV | 12.89 mV over all 20, which spread 4.5 to 52.0 mV | no value in sample 17; the other 19 spread 4.5 to 52.0 mV | 17.1 mV over 14 | 16.2 mV | no |
| ripple_immunity | 0 toggles at 15 mV | 0 at every corner | 0 at every corner | 0 at tt, no value at slow | 0 | yes |
| quiescent (tt) | at most 400 uA | 1157.4 uA | 1157.4 uA | 815 uA | 391 uA | no |
| startup | at most 100 ns | 77.5, 54.1, 92.6 ns | 77.5, 54.1, 92.6 ns | 53.5, 500, 80.6 ns | 54, 70, 79 ns | yes |
| model_agreement | at most 1 dB | 0.64, 1.35, 0.19 dB | no model | no model | no model | no (slow) |
| trim_landing, detector alone | 35 to 45 mV | 39.5, 40.5, 39.5 mV | 39.5 to 40.5 mV at every corner | 40.5 mV tt, 93.0 mV fast, slow no threshold | (new row) | yes |

The trim landings of 80f0229 rest in part on sweeps that read SW's rise
in their first step as the second step, half a millivolt past the first
level (design notes, section 9.5, item 34); the benches of 759b656 read
every step.

The detector alone passes DRC with no error and matches in LVS; its cell
is 194.2 by 407.3 um (79092 um2). Since ecb5d44 the lines' clock, sense
and output stages and the comparator were sized for the drawn wiring, the
filter law was solved again, and the doubler's XOR became a static gate
(design notes, sections 8.7 to 8.9). The slow corner still decides on one
clock edge in two, and the idle current is nearly three times the row.
Every row that is not met stands in `signoff/pending` with its figures,
with the block budgets that stay open. The model agrees with the
transistors within 1 dB at tt and fast and misses at slow after three
attempts (design notes, section 10.2). The layout faults
far_const_ramp_track (at every corner) and far_ramp_track (at slow) are
caught, and so is the array fault link_replica_wide, which moves the
model and takes the typical ringing row to 0.47 dB. The planted cases
timer_to_vdd and link_half_width (3.32 dB with it) are not caught, and
are listed there.

The whole sign-off run of both configurations, with the model bench,
took 78.8 minutes of wall time in `taskset -c 0,1 bash .ci/run` on a
clean clone of 5cf9ed4, and 149.5 CPU minutes (user and system time of
the whole command); before the cut of 759b656 it took 285.7 CPU minutes
of ngspice (design notes, sections 9 and 10.6). On all eight cores
`bash .ci/run` on a fresh clone of the same sources took 28.7 minutes but 166.3
CPU minutes, over the budget's 160, with the same decks and figures. The code law and the
offset stay on the extracted detector, though the specification judges
them on the schematic: the extraction is the stricter of the two, and
after the cut they cost 12.0 and 16.6 CPU minutes.

The detector's next revision, with two line pairs launched by CLK and a
quarter-delayed CLK, clean starved ramps and four arbiters writing one
NAND latch, stands in revision/ on the schematic with estimated wire
loads (revision/revision.toml, no rows). It is not drawn yet, so the rows
above still judge the first drawing. On its schematic it gives 3.84, 3.62
and 4.63 dB of suppression at tt, slow and fast and a code law of 17.9
to 77.1 mV with steps of at most 6.7 mV at tt, but draws 923 uA at tt and
settles in 106 and 117 ns after power-up at tt and fast (`signoff sim
revision/revision.toml BENCH --corner C` on the tree of this README's
commit, design notes, section 11). Its open items stand in
`signoff/pending` under keys that begin with revision_.

## 3 Setting up and running

The project needs `signoff` (the sign-off command, installed and tested on
the machine), ngspice 45, Magic 8.3, tclsh 8.6 with tcltest, GNU make and
the SKY130 kit under `$PDK_ROOT`, and Icarus Verilog 12 or later for the
model. `make plots` needs KLayout's Python module (`$PYTHON_EXE`) and
installs matplotlib from PyPI into a venv under build/. Two commands do
all the set-up on a fresh machine.

| Command | What it runs |
|---|---|
| `make layout` | the detector's GDS, build/gds/andecap_detector.gds, from the Magic script |
| `make plots` | doc/layout.png from that GDS, and the datasheet's curves from saved runs (ringing at slow, codes at tt, make resonance) |
| `make resonance` | the model from 10 to 300 MHz and against V_SW at 65 MHz at every corner, outside CI |
| `make ringing` | the ringing bench at the typical corner |
| `make check` | the Tcl tests, then `signoff run` on every configuration in signoff/, side by side |
| `make crossings` | every block bench at the corner crossings, outside CI |
| `signoff sim signoff/andecap.toml second_step --corner C` | a second 30 mA step 15 to 60 ns after the first, against the passive array, outside CI |
| `signoff sim revision/revision.toml BENCH --corner C` | a block or macro bench of the detector's next revision on its schematic (clock, line, comparator, detector, ramp, codes, trim, ringing, idle, startup, second_step) |

`make sim BENCH=line CORNER=slow` runs one bench at one corner, and
`signoff sim signoff/andecap_detector.toml ramp --corner fast` reads the
code law of the drawn detector at codes 0, 16 and 31 by one slow FORCE
ramp each (no row judges it). Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off. While rows stand in
`signoff/pending`, the run ends `SIGNOFF OPEN` at best. CI runs `.ci/run`,
which installs what is missing, clears HOME, prints the pending list and
calls `make check`.

## 4 Trim

The trim procedure runs in test mode at 27 C, as a tester would. After
each code change FORCE is held at VDD while VFILT settles from the level
that the previous code left. For a change of dV the hold is the new code's
filter time constant times ln(dV / 0.1 mV), with the time constant taken
from the code law and multiplied by 1.5 to cover the bank at slow. The
hold is never shorter than 30 ns, which the rail's own start needs, and is
rounded up to whole clock periods. SW must read low after it. FORCE is
then stepped below VDD in 0.5 mV steps of two clock periods (the first
ramps in 2.1 ns and is held 2 ns longer), SW is read as a sticky capture
over each step, and a sweep ends at SW's first rise.

A 5-bit successive approximation toward 40 mV is followed by a choice
between the last code and the next one up. During the search each sweep
covers only 37 to 43 mV, which tells whether V_SW lies above or below
40 mV. A code whose reading is needed but lies outside that window is read
in full, from 10 mV short of its prediction, and a sweep that starts past
the threshold restarts 10 mV nearer VDD. The search (tcl/trim.tcl) is kept
apart from the probe (tcl/sweep.tcl), so it is tested without ngspice.
Every bench that needs the trimmed macro starts its own decks from the
trimmed code's running level.

## 5 Documents

The datasheet (doc/datasheet.md) describes the IP as a user sees it, with
its plots (doc/ring.png, doc/codes.png, doc/resonance.png and
doc/layout.png, each drawn by `make plots` from saved runs). The design
notes (doc/notes.md) hold the block bench results, the ringing attempts,
the drawn detector with its layout attempts, the model with its
attempts and the resonance sweep, and each design failure with its cause
and fix. The design review table is in doc/design_review.rst.
