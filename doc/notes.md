# Andecap design notes

These notes keep the block bench results, the ringing attempts at the typical
corner and each design failure met so far, with its cause and fix. Every
figure comes from the schematic and names its run. `signoff sim BENCH
--corner C` is written as BENCH/C.

## 1 Block benches

### 1.1 Delay line

The line bench runs the detector in test mode at code 16, settles the filter
for 130 ns, and then moves FORCE 10 mV either side of VFILT. The slope is the
variable line's delay change per mV of its own supply at the trip point. A
positive slope means the line speeds up with its supply. The lead is the
constant line's delay less the variable line's with FORCE at VDD, so a
positive lead means the variable line is faster at rest. The results are
listed below.

| Corner | Constant line delay | Slope, rising | Slope, falling | Lead at rest, rising | Lead at rest, falling | VDD - VFILT |
|---|---|---|---|---|---|---|
| tt | 583 ps | 2.42 ps/mV | 1.57 ps/mV | 62 ps | 42 ps | 33.3 mV |
| slow | 928 ps | 5.31 ps/mV | 4.68 ps/mV | 179 ps | 143 ps | 38.7 mV |
| fast | 531 ps | 4.31 ps/mV | 1.69 ps/mV | 99 ps | 57 ps | 36.6 mV |

The slope is positive at every corner, and the variable line is faster at
rest, so the budget of 1.5 ps/mV holds with little margin on the falling
edge at tt and fast. Six mismatch samples at tt (line/tt, six samples, run
with the sampled StrongARM of section 3 item 2 as the load) gave a rising
lead of 33 to 80 ps, a sigma of 18 ps, or about 7 mV. Runs with one device
group enlarged at a time showed that the starving LVT PMOS devices carry
most of it. Four times their area cut the spread about threefold, but the
wider drains then share enough charge with each stage that the slope fell
below 1 ps/mV, so the change was not kept.

### 1.2 Array

The array bench places the array alone on the package (0.82 ohm, 10 nH,
400 pF) and drives SW through two inverters. The results are listed below.
The peak-to-peak rows take one SW pulse after a 30 mA load step.

| Figure | tt | slow | fast |
|---|---|---|---|
| S3 peak current | 35.1 mA | 27.0 mA | 40.9 mA |
| Charge and rail step, 2 ns decision | 43.5 pC, 92 mV | 32.8 pC, 72 mV | 51.4 pC, 107 mV |
| Charge and rail step, 1 ns decision | 21.1 pC, 52 mV | 13.6 pC, 34 mV | 26.6 pC, 65 mV |
| SW to S3 on, SW to S3 off | 0.54 ns, 0.40 ns | 0.78 ns, 0.54 ns | 0.44 ns, 0.35 ns |
| Gate-drive gap at SW rise and fall | 0.24 ns, 1.15 ns | 0.36 ns, 1.93 ns | 0.19 ns, 0.86 ns |
| Refill peak and rail droop | 4.71 mA, 15.0 mV | 4.59 mA, 14.3 mV | 4.80 mA, 13.0 mV |
| Halves refilled, S1 and S2 on | 66 ns, 66 ns | 110 ns, 116 ns | 53 ns, 75 ns |
| Peak-to-peak, SW at 1.5, 2.5, 3.5 ns | 104, 125, 158 mV | 125, 134, 156 mV | 98, 123, 167 mV |
| Peak-to-peak at rest, passive | 159 mV, 178 mV | 152 mV, 173 mV | 165 mV, 182 mV |
| Rest current | 0.08 uA | 0.00 uA | 31 uA |

The rest current at fast is the LVT link's leakage at 105 C.

The refill peak of 4.6 to 4.8 mA is above the plan's 4.5 mA, with a droop of
13 to 15 mV. It was 3.1 mA at tt and 4.2 mA at fast before S1 and S2 were
halved (section 2). The link delay of 0.44 to 0.78 ns is well above the 0.3 ns that
the plan gave latch, buffers and drivers together. Shoot-through charge is
not isolated at the pins, so the bench prints the gap between the gate
drives at each SW edge instead, and the gap is positive at every corner.

### 1.3 Comparator

The comparator bench drives its four pins through inverter pairs like a
line's output and moves the variable edges against the constant ones in
2 ps steps. The flip is the first skew at which a latch sets. The results
are listed below.

| Corner | Flip, latch A | Flip, latch B | Clock edge to SW set | Current at 500 MHz |
|---|---|---|---|---|
| tt | 4 ps | 2 ps | 311 ps | 37 uA |
| slow | 2 ps | 2 ps | 446 ps | 33 uA |
| fast | 4 ps | 2 ps | 250 ps | 43 uA |

Each latch arbitrates the constant edge against the variable one with its
tail split between them, so the two pins of a pair carry equal loads. Each
latch sets its own hold latch, and SW is the OR of the two.

## 2 Ringing at the typical corner

Row suppression_typical is not met. The three recorded attempts are listed
below. Each ran at tt, 1.8 V and 27 C with code 20, the code that trim chose
then, against the passive 200 pF ring of 177.45 mV, with the sampled
StrongARM comparator of section 3 item 2. The worst phase is the figure of
the row.

| Attempt | Change | Worst phase | Best phase | SW after the step |
|---|---|---|---|---|
| 1 | first cut | -0.19 dB | 1.14 dB | 3.00 to 3.70 ns |
| 2 | S3 twice as wide | -0.29 dB (step at 1.25 ns) | not run | 3.70 ns |
| 3 | S1 and S2 half as wide, so their gates empty sooner | 0.13 dB | 1.09 dB | 3.00 to 3.52 ns |

A two-stage line was also tried at code 20 (0.24 and -0.18 dB at two
phases) and dropped. Attempt 3's array is kept. The comparator was then
replaced for its mismatch (section 3 items 2 and 3), and the circuit of
record gives -1.77, -1.70, -1.28 and -1.04 dB at its four phases (full run,
ringing/tt, code 25), with SW 3.26 to 4.06 ns after the step and a rail step
of 34 to 44 mV across the first decision. SW is quiet from 300 to 400 ns at
every corner. The larger first step and the later SW of the circuit of
record were not analysed further.

The cause is latency. In attempt 1 at the worst phase the rail crosses the
trimmed threshold 1.25 ns after the load step starts and reaches its trough
of 129 mV at 4.50 ns. The lines launched just after the crossing tie at
their outputs 2.36 ns after the step, because each line averages the rail
over its own 0.58 ns traverse. The next edge sets SW at 3.70 ns, and the
array's drivers close S3 another 0.89 ns later, at 4.59 ns, after the trough.
The array bench shows what an earlier dump is worth: one pulse with SW at
1.5 ns after the step gives 104 mV (4.6 dB), at 2.5 ns 125 mV (3.0 dB) and at
3.5 ns 158 mV (1.0 dB). The row therefore needs SW within about 1.2 ns of
the crossing at the worst phase, where the circuit takes 2.1 to 2.8 ns.
Decisions every 1 ns, a line delay of 0.58 ns and about 0.3 to 0.4 ns of
comparator and hold latch leave no room for that. The next attempts would
add a second pair of lines launched half a clock edge later (a decision
every 0.5 ns), start the S1 and S2 pull-down and the S3 enable from the
hold latches instead of from SW, and shorten the lines with the slope
budget recomputed.

## 3 Design failures

Each failure below was met in simulation, and the fix is in the circuit or
code named.

1. The first line sizing made the variable line slower at rest and gave
   0.5 to 0.7 ps/mV. The pull-up devices were not the limit of most
   transitions, and the replica ran at about 0.45 V of overdrive. The
   replica is now 32 um at 40 uA (about 0.3 V), each starving PMOS 16 um
   at 20 uA, and the stage inverters 2/1 um, so the starved pull-ups carry
   most of the delay.
2. A StrongARM clocked by the constant line and comparing INP against INN
   flipped only when the variable edge was 70 to 80 ps late. Its decision
   settles tens of ps after the clock, while the inputs are still crossing.
   Two inverters in the variable path cancelled this in the block bench,
   but in the macro the offset then moved by 10 mV from code to code and
   its sigma over mismatch samples was about 9 mV, because the result hung
   on the race between that delay and the latch's own regeneration. The
   latch was replaced by a split-tail latch that arbitrates the constant
   edge against the variable edge.
3. The split-tail latch had no drain precharge, so each decision left
   charge for the next, and in the macro it set on every other rising edge
   with the variable line 23 ps faster. A single precharge device on each
   drain then fought the evaluation while the first pin was high, and the
   threshold read moved between 10 and 20 mV with the phase of the FORCE
   steps against the clock. Each drain is now precharged through two
   series devices, one on each pin, so it is charged only when both pins
   are low. The read then stays within 0.5 mV over four phases.
4. The two latches have independent offsets, so between their thresholds
   SW toggled every nanosecond and trim settled on whichever latch decided
   last. Each latch now has its own hold latch, and SW is their OR.
5. The operating point, found with the clock still, could leave both hold
   latches in the dump state. Each run then began with a refill of the
   array, which drooped the rail for the first 100 ns and moved the
   threshold read by several mV. The decks start both hold latches clear
   with `.ic`.
6. In test mode a dump lifts the rail, so SW could fall again before the
   end of the step, and later in the sweep. The end-of-step read missed
   the first assertion, and a sweep whose last read was low was taken as
   never asserted. SW is now read as a sticky capture over each step, and
   only the first assertion counts.
7. A move of FORCE from VDD to the first level in 0.1 ns (19 mV) set SW
   where a slow approach did not. This was seen with the precharge of
   item 3 still fighting. The first move is now a 3 ns ramp, as a tester's
   source slews a large step.
8. A sample whose offset exceeds V_SW at code 16 has SW high with FORCE at
   VDD, and the search stopped there. A tester reads that as 0 mV, so the
   probe now returns 0 mV and the search moves up the codes. Threshold
   reads that break the monotonic law are listed by the search and no
   longer stop it.
9. A ring window that ends on the last printed time failed by a rounding
   step, because wrdata prints about seven digits. The window edge may now
   miss the record by a millionth of its span.
10. The LVT PFET has no model below l = 0.35 um, and a PFET of l = 20 um
    fails the ss model's parameter check at -40 C. S3's PFET and the sense
    devices use l = 0.35 um, and the weak loads l = 15 um or less.
11. The first refill worked like a resistor, so the slowly ramped S1 and S2
    came on with the halves far from full and drew 24 mA (66 mV of droop).
    The refill is now a current mirror, and each ramp waits until its half
    is sensed full.
12. The ripple amplitude was first set from the passive array, but the
    active macro damps the tank, and the rail saw only 10 to 11 mV. The
    ripple bench now rescales the regulator amplitude from one active run,
    and the rail sees 14.9 to 15.0 mV at every corner.
13. The fine sweep of the codes bench restarted 10 mV nearer VDD when it
    began past the threshold, which overshot a window of 0.6 mV. It now
    restarts twenty of its own steps nearer VDD over a 1.5 mV window.
14. After a 20 ns power-up ramp SW stays high for 125 to 144 ns. VBP is
    dragged up with VFILT while the filter charges, so the lines do not
    run until VFILT has nearly settled, and the hold latches start in any
    state. This is not fixed, and row startup stands pending.
15. In ngspice's control language a failed measure drops every vector of a
    print line, `>` is a redirect, and vectors of an earlier plot are gone
    after `reset`. The benches print one figure a line, use `gt`, and keep
    results in `set` variables between runs.

## 4 Simulation cost

One active ring of the whole macro on the bench network, 554 ns of
transient at tt, took 34.9 s of CPU, so the simulation rate is about
0.95 us of transient per CPU minute. The spec check of the whole
`signoff run` took 1121 to 1309 s on this machine's 2 cores, about 37 to
44 CPU minutes, or about 6 minutes on 8 cores, inside the 30 minutes that
CI aims at. The
longest single run is the codes bench (32 codes, a coarse and a fine sweep
each), about 5 to 7 CPU minutes, and it runs alone once the other benches
are done. Each ringing run (trim, passive ring and four active rings of
554 ns) takes about 4 CPU minutes, each trim 1 to 2, and each offset sample
about 0.3. The block benches take 12 to 25 s each.
