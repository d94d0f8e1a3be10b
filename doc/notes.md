# Andecap design notes

These notes keep the block bench results of the latency revision, the
ringing runs, the threshold reads and each design failure met, with its
cause and fix. Every figure of sections 1 to 7 comes from the schematic of
the latency revision, with its estimated wire loads, and names its run;
section 8 holds the drawn detector, with figures from its extraction and
from the schematic as it now stands, each marked so, and section 9 the
cost of the sign-off run, measured on the extraction. Section 10 holds the
model, section 11 the two-pair revision of the detector on the
schematic, section 12 the code law on the schematic with estimated
wire loads taken from the extraction, and section 13 the suppression at
the crossings of supply and temperature.
`signoff sim signoff/andecap.toml BENCH --corner C` is written as BENCH/C,
and the crossings of `make crossings` as BENCH/CROSSING. Unless noted, the
runs are of the circuit of record at the commit that adds these notes.

## 1 Revision for latency

The first cut lost the ring to latency (-1.77 dB at tt). The revision
launches both lines on every edge of a doubled clock, decides on every
edge, writes one set-reset state from every decision, opens S1 and S2 from
an early copy of that state (DUMP), and meters the series link from a bias
current (IBA). The loop now reaches the rail 1.0 to 1.8 ns after the
droop crosses 40 mV, against 2.1 to 2.8 ns plus 0.5 to 0.9 ns before.

Two parts depart from the plan. Each delay line is built as two half-lines,
one for each CLKD edge, and each passes exactly one starved ramp. A ramp
too slow to finish within its CLKD half-period is reset before it reaches
the output, so the variable pin does not rise at all in that decision, and
the comparator reads that as the slower edge. This replaces the pull-up
current floor of DR13. The starving devices are pfet_01v8_lvt, because
pfet_01v8 has a threshold near 1.05 V at tt and leaves no headroom for the
VBP sink at ss, 1.62 V and -40 C. The change was reviewed (design review,
section 6).

## 2 Block benches

### 2.1 Doubler

CLKD is CLK XOR a copy delayed by two poly RC sections. The gaps between
CLKD edges at the lines' inputs, with both lines and the comparator as its
load, are listed below.

| Figure | Budget | tt | slow | fast |
|---|---|---|---|---|
| Longest gap | 0.75, 0.6, 0.75 ns | 0.676 ns | 0.532 ns | 0.755 ns |
| Narrowest pulse | | 0.330 ns | 0.437 ns | 0.247 ns |
| Doubler current | about 60 uA | 71 uA | 60 uA | 85 uA |

The longest gap at fast misses its budget by 5 ps. A longer RC would fix
fast and break slow, because the receivers' thresholds stretch the delay
twice from fast to slow against the resistor's 1.25.

### 2.2 Delay lines

Each line is two half-lines. A half-line's starving device (pfet_01v8_lvt,
16/1 um) feeds its ramp node through a small switch, a plain NMOS resets
the node on the other edge, a PMOS precharges the starving device's drain
between ramps, and the ramp is sensed and buffered on the line's own
supply. The line bench (doubler, filter at code 16, both lines, the
comparator as load, FORCE moved in test mode) gives the figures below.

| Figure | Budget | tt | slow | fast |
|---|---|---|---|---|
| Traverse, rising and falling | 0.35, 0.5, 0.3 ns | 278, 207 ps | 492, 369 ps | 205, 149 ps |
| Slope, rising and falling | at least 0.8 ps/mV | 0.96, 0.96 | 2.66, 2.31 | 0.61, 0.65 |
| Variable line lead at rest | positive | 11.8, 12.0 ps | 47.3, 39.2 ps | 6.0, 5.9 ps |
| Constant line current | about 70 uA | 77 uA | 64 uA | 94 uA |
| Lag at 100 mV droop, rising and falling | below the shortest gap | 76, 72 ps | swallowed | 39, 37 ps |
| Lag at 300 mV droop | below the shortest gap | swallowed, 312 ps | swallowed | 133 ps |

The slope misses its budget at fast (0.61 ps/mV). The supply time constant
of the switch, local MIM and 10 ohm tester source is 85 ps at fast
(line/fast), over the 50 ps budget. "Swallowed" means that the variable
pulse never reached the output in its half-period, which the detector
bench shows to set SW.

### 2.3 Comparator

The comparator bench drives the four pins through line-like inverters with
the corner's narrow CLKD pulse. The results are listed below.

| Figure | Budget | tt | slow | fast |
|---|---|---|---|---|
| Constant edge to SW set, latch A and B | 0.25, 0.35 ns | 248, 237 ps | 361, 352 ps | 195, 190 ps |
| Constant edge to SW clear, A and B | 0.25, 0.35 ns | 245, 242 ps | 362, 365 ps | 195, 195 ps |
| Flip skew at the pins, A and B | | 3.2, 2.8 ps | 2.4, 2.4 ps | 2.9, 2.5 ps |
| Hysteresis, A and B | wider than the latches' spread | 5.8, 5.6 ps | 7.0, 7.0 ps | 5.8, 5.5 ps |
| Pin load at rest | at most 15 fF | 11.1 to 11.7 fF | 10.7 to 10.9 fF | 11.7 to 12.2 fF |
| Current at the doubled rate | | 70 uA | 62 uA | 83 uA |

The slow latency misses its 0.35 ns budget by 2 to 15 ps. The clock-loss
clear takes 2.9 to 4.1 ns over the corners. Over 12 mismatch samples at tt
the latches' timing offset sigma was 1.6 and 2.8 ps against 1.5 ps
(comparator/tt, 12 samples, before the dummy loads were balanced).

### 2.4 Detector

The detector bench steps VDD by 50 to 300 mV below VFILT in 0.5 ns and
requires every decision over the next 5 ns to keep SW set (DR13). SW was
set and held at every depth and corner. The first set came 0.89 to 0.98 ns
after the step at tt (detector/tt), 1.34 to 1.91 ns at slow and 0.69 to
0.87 ns at fast.

### 2.5 Array

The array bench places the array on the package with SW pulses of 0.5, 2
and 5 ns and a second SW rise 5 ns into the return. The results (array at
tt, slow, fast, slow with --at vdd=1.98 and fast with --at vdd=1.62) are
listed below.

| Figure | Budget | tt | slow | fast | ss 1.98 V | ff 1.62 V |
|---|---|---|---|---|---|---|
| DUMP to S3 at half current, set | 0.25, 0.35, 0.2 ns | 0.247 | 0.344 | 0.203 | 0.237 | 0.257 |
| Same, release | | 0.231 | 0.307 | 0.203 | 0.232 | 0.231 |
| S3 at the start of a dump | 25 to 32 mA | 28.2 | 28.4 | 27.5 | 31.7 | 25.05 |
| Charge through S2, S3 and S1, set | at most 2 pC | 0.009 | 0.007 | 0.009 | 0.008 | 0.007 |
| Refill peak | at most 4.5 mA | 3.84 | 3.46 | 4.00 | 4.15 | 3.54 |
| Refill droop | under 20 mV | 12.4 | 9.4 | 13.9 | 12.7 | 12.1 |
| Charge of a 0.5 ns pulse | at most 45 pC | 16.4 | 16.3 | 16.4 | 18.4 | 14.6 |
| Static current | | 34.5 uA | 32.5 uA | 58.4 uA | 34.6 uA | 46.1 uA |

Actuation at fast misses its 0.2 ns budget by 3 ps. The halves are refilled
59 to 85 ns after a full flip and S1 and S2 closed 98 to 137 ns after it,
so a second SW rise 5 ns into the return moves only 0.4 to 5 pC.

### 2.6 Crossings

Each block bench was run once at the crossings of the specification's
ranges (`make crossings`: ss at 1.98 V and -40 C, ff at 1.62 V and 105 C,
ff with resistors and capacitors high, ss with them low). The results are listed below (doubler,
comparator, detector and array at each crossing).

| Figure | ss 1.98 V -40 C | ff 1.62 V 105 C | ff, RC high | ss, RC low |
|---|---|---|---|---|
| Doubler, longest gap | 0.640 ns | 0.715 ns | 0.677 ns | 0.638 ns |
| Doubler, narrowest pulse | 0.375 ns | 0.285 ns | 0.325 ns | 0.386 ns |
| Comparator, edge to SW set | 228 ps | 268 ps | 195 ps | 361 ps |
| Detector, SW held from 50 to 300 mV | yes | yes | yes | yes |
| Array, DUMP to S3 at half current | 0.237 ns | 0.257 ns | 0.212 ns | 0.331 ns |
| Array, S3 at the start of a dump | 31.7 mA | 25.1 mA | 27.3 mA | 28.6 mA |
| Array, refill peak | 4.15 mA | 3.54 mA | 4.07 mA | 3.44 mA |

The line bench gave its figures only at ff with RC high (0.61 and
0.63 ps/mV, 205 and 148 ps). At the other three crossings its droop
windows found no variable edge, because the variable pulse is swallowed
from 50 or 100 mV of droop, and the bench's later figures rest on that
measure, so it printed none. The detector bench at the same crossings
shows SW set and held through every droop. The comparator at ss with RC
low misses its 0.35 ns budget by 11 ps, as at slow.

## 3 Ringing

Row suppression_typical is met. The ringing bench trims the macro at 27 C,
rings the passive 200 pF, and then steps the load at eight phases spread
over one 2 ns clock period. The worst phase is the figure of the row. The
results of `signoff run` on the schematic (ringing at tt, slow and fast)
are listed below. Latency runs from the rail's 40 mV crossing to the link
carrying half its first peak.

| Figure | tt | slow | fast |
|---|---|---|---|
| Trimmed code and V_SW | 21, 39.5 mV | 19, 40.0 mV | 23, 40.5 mV |
| Passive peak-to-peak | 177.46 mV | 173.09 mV | 181.89 mV |
| Active peak-to-peak, worst phase | 104.30 mV | 112.58 mV | 113.27 mV |
| Suppression, worst and best phase | 4.62, 5.90 dB | 3.74, 4.66 dB | 4.11, 5.97 dB |
| Latency to the link, over the phases | 1.00 to 1.46 ns | 1.35 to 1.83 ns | 1.01 to 1.73 ns |
| SW toggles from 300 to 400 ns | 0 | 0 | 0 |

The behavioural estimate behind the plan gave 5.2, 4.0 and 5.5 dB at the
budget's latencies. The transistors stay about 0.5 to 1.4 dB below it,
because the worst phases take 1.5 to 1.8 ns where the budget summed to
about 1.2 ns, and the link current falls as B1 rises (design review,
R4.4). Where the release latency prints as none, the link stayed above half
its first peak until the rail had recovered and the next decision cleared
it.

The ringing figure moved with the design as listed below, each at the worst
of eight phases at tt with the circuit then in place.

| Step | Worst phase |
|---|---|
| First cut, one decision a clock edge (four phases) | -1.77 dB |
| Doubled clock, single state, metered array, sense inverters on VDD | 1.59 dB |
| Sense inverters on the line's supply | 2.36 dB |
| Output buffers on the line's supply | 2.87 dB |
| Drain precharge of the starving devices | 3.16 dB |
| 20 ps time step, law re-solved, pin loads balanced | 4.62 dB |

The first five steps ran at a 100 ps time step, which item 23 of section 6
shows to be too coarse.

## 4 Threshold, trim and code law

The codes bench reads V_SW at every code by a FORCE sweep in 0.5 mV steps
and then 0.05 mV steps, and logs VDD - VFILT at rest. Their difference is
the detector's offset, -1.5 mV at tt (codes/tt). The bank is re-solved for
a line current of about 97 uA: a 1.05 kohm poly base and a unit of 0.1 of
its conductance. V_SW runs from 18.2 mV at code 0 to 81.15 mV at code 31,
every step is positive (the smallest 0.50 mV, at the bottom) and the
largest is 7.45 mV, at the top (signoff run, codes). Code 16 reads
31.0 mV, and 40 mV falls between codes 21 and 22 with a step of 2.25 mV.

The trim procedure lands every one of 18 samples within 38.0 to 43.0 mV
(signoff run, trim at tt, slow and fast, six samples each). With the 27 C
code held, V_SW reads 35.5 mV at -40 C and 44.5 mV at 105 C (signoff run,
held), inside 28 to 52 mV.

The read repeats within 0.04 mV: four fine reads of code 16, each from its
own start so that the 0.05 mV steps fall on a different grid, gave 36.60 to
36.64 mV (repeat/tt, before the law was re-solved). The scatter of the
first cut came from the start of every deck, where SW set and a dump and
its refill disturbed the first hold (section 6, item 22). Halving the time
step from 20 to 10 ps moves codes 0 and 1 by 0.05 and 0 mV, and their step
reads 0.50 and 0.55 mV (timestep/tt, DR8, before the law was re-solved).

A droop through the package in operation sets SW where the FORCE read
says it will (force_check/tt, DR7). After trim at 39.5 mV, a regulator step
that droops the rail by 39.6 mV against VFILT leaves SW low, and one of
40.7 mV sets it, so the read through FORCE is 0.6 mV from the threshold in
operation.

## 5 Mismatch, power and start-up

Row offset_sigma is not met. Over the 20 mismatch samples at code 16 the
untrimmed V_SW spreads far wider than the 4 mV sigma of the row (signoff
run, offset). The 19 samples that gave a value read 2.0 to 63.0 mV, a
sigma of 16.2 mV. Sample 8 gave none, because one latch was already set
at the first step of a sweep that had restarted down to 1 mV, and the
bench stops there. The plan's estimate took the starving devices
alone, 3.5 mV each. The larger part comes from the sense inverters: a
minimum inverter's trip has about 10 mV of sigma, and the starved ramp that
it senses rises at about 1 mV/ps, so the trip error reaches V_SW at about
the line's 1 ps/mV. The next attempts are sense inverters of several times
the area with the ramp capacitance re-balanced, and one starving device
shared by both half-lines once the ramps have room for its drain. Only one
attempt was made in this revision (section 6, item 26), so the row stands
pending without the three attempts that would let it stand unmet.

The offset bench also reads each latch's threshold. At the three corners
without mismatch the two latches differ by 1.5, 0 and 3.5 mV (offset at tt,
slow and fast). Over the mismatch samples the two latches agree within
0.5 mV in 11 samples and differ by 15 mV in one. In 7 samples one latch
never sets in the sweep, so the spread exceeds the hysteresis there and SW
toggles between the latches (DR15).

The quiescent current is 391 uA at tt (signoff run, idle, averaged over 100
clock periods), inside the row's 400 uA and above the plan's 360 uA. It is
split as filter with the constant line 122 uA, variable line and input
stages 107 uA, doubler 71 uA, comparator 72 uA and array 35 uA (idle
deck with a probe on each block's supply, before the last trims of the
static sink and line buffers), plus IBIAS.

SW is quiet and VFILT within 5 mV of its final level 54, 70 and 79 ns after
VDD reaches 1.62 V at tt, slow and fast (signoff run, startup). SW is set
for up to 39 ns during the ramp at tt and fast while the threshold is
still forming. A clock stopped while SW is high clears it in 3.0, 4.7 and
2.8 ns, and a power-up with CLK held low never sets it.

## 6 Design failures

Each failure below was met in simulation, and the fix is in the circuit or
code named. Items 1 to 15 are from the first cut.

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
14. After a 20 ns power-up ramp SW stayed high for 125 to 144 ns. VBP was
    dragged up with VFILT while the filter charged, so the lines did not
    run until VFILT had nearly settled, and the hold latches started in any
    state. The start-up assist of item 21 fixed it.
15. In ngspice's control language a failed measure drops every vector of a
    print line, `>` is a redirect, and vectors of an earlier plot are gone
    after `reset`. The benches print one figure a line, use `gt`, and keep
    results in `set` variables between runs.
16. Fed from one starved ramp per stage with the starving device ahead of
    its switch, a pfet_01v8 line gave 0.07 to 0.6 ps/mV, because the
    device's drain charges to VL while its switch is off and dumps into
    the stage output. With the switch on the supply side the ramps were
    too slow for the narrow CLKD pulse. The line now has one starved ramp
    per half-line and a precharged drain (item 21).
17. In a chain of starved stages, the stage that senses a starved ramp is
    itself starved and trips near the NMOS threshold, so the falling edge
    carried only 0.29 ps/mV. Each half-line now has one ramp, sensed by a
    plain inverter near half its supply.
18. The sense inverters and output buffers on VDD made the constant line
    faster in a droop, because an inverter on VDD fed from VFILT takes a
    head start of VDD - VFILT that the droop takes away. The ring's
    threshold in operation sat near 90 mV for a 40 mV trim. Everything
    after a line's switch now runs on that line's supply, and a droop in
    operation sets SW within 0.7 mV of the FORCE read (section 4).
19. Two pump dummies on each variable pin made the variable line 12 ps
    slower than the constant line at equal supplies, because the pump's
    gates on the clock pins sit over nodes that follow the pin. One dummy
    of 0.75 um is kept, and the offset is -1.5 mV at tt.
20. Between ramps the starving device's drain recharged through the
    starving device itself at about 13 uA, so each ramp started from a
    state set by the previous ones, and a step in VDD showed in full only
    two decisions later. A PMOS now precharges the drain in the other
    half-period.
21. VBP, with 3 pF to VFILT, started near VFILT at power-up and took over
    100 ns to fall on the 10 uA replica sink, and IBIAS alone charged the
    bias line in about 100 ns. The start-up assist pulls VBP low, adds
    current into the IBIAS node, and ties VFILT to VDD for about 30 ns.
22. The operating point, found with the clock still, leaves the filter
    with its static current only, where the threshold sits near zero. The
    first decisions of every macro deck set SW, and the dump and its
    100 ns refill disturbed the first hold, which scattered the threshold
    reads by 2 to 15 mV from code to code. The decks start VFILT at the
    level that the code law expects with the clock running, and every
    bench still holds five filter time constants before it measures. The
    read now repeats within 0.04 mV (section 4).
23. At a 100 ps time step the line slope at fast read 0.54 ps/mV where 20
    and 50 ps gave 0.23 ps/mV, and the code 0 threshold moved by several
    mV. Every macro deck now runs at a 20 ps step. Codes 0 and 1 then move
    by 0.05 mV or less when the step is halved to 10 ps (section 4).
24. wrdata printed seven digits, so two time points near 360 ns printed
    equal and the ring reader rejected the record. The decks print 12.
25. A delayed reset of each ramp, meant to hold the line output high
    longer for the comparator, left only 0.09 ns to clear the falling
    half-line in the narrow CLKD pulse at tt, and its output stuck high.
    It was dropped.
26. One shared starving device of 64 um2 per line, for matching, slowed
    the ramps to 405 and 516 ps at tt and made the slope erratic. It was
    dropped, and offset_sigma carries the cost (section 5).

## 7 Simulation cost

The whole `signoff run` in `bash .ci/run` on a clean clone took 39.5
minutes on this machine's 8 cores and 158 CPU minutes. An earlier run of
the same circuits took 44.5 minutes and 163 CPU minutes, and the times
below are from that run. The time of each bench run is listed below, as wall time
of one run on one of the eight shared cores.

| Bench | Runs | Seconds a run |
|---|---|---|
| codes | 1 | 1835 |
| ringing (trim, passive ring, eight active rings) | 3 | 753 to 815 |
| trim | 18 | 177 to 417 |
| held | 2 | 220 to 224 |
| ripple | 3 | 220 to 235 |
| offset | 23 | 30 to 118 |
| startup | 3 | 108 to 117 |
| idle | 1 | 31 |

The codes bench runs alone for its last 20 minutes, so it sets the wall
time, and the run misses CI's 30-minute aim. It is long because the 20 ps
time step (section 6, item 23) and the hold of five filter time constants
at every code add up over 64 sweeps. The block benches take 3 to 60 s of
CPU each (doubler 3 to 5 s, comparator 12 to 17 s, line 39 to 42 s,
detector 48 to 59 s, array 28 to 36 s).

## 8 Drawn detector

### 8.1 Layout

`layout/andecap_detector.tcl` draws the whole detector (filter, bias,
start-up, doubler, both delay lines, comparator and every capacitor) as
one flat cell from the kit's generators in Magic, and `make layout` writes
build/gds/andecap_detector.gds. Every transistor is one finger, so a wide
device is several instances; the resistors are the generator's
res_high_po_0p35 and _2p85 and the capacitors its cap_mim_m3_1 units. The
schematics follow what the generators draw: the poly resistors are the
kit's _0p35 and _2p85 subcircuits, the 40 pF filter capacitor is 24 units
of 28.8 um and the VBP capacitor two of 27.6 um (units above 30 um are not
drawn by the generator).

Devices stand in rows. Below each row a channel of metal2 tracks takes the
sources, drains and taps, above it a channel takes the gates, with one
track a net and straight metal1 stubs; a net in several channels has a
metal3 trunk. The script writes the row order, the groups and wells, the
taps, the tracks of the matched nets and the trunks that must not stand
elsewhere; the rest of the tracks share by span from the devices
outwards. No path is searched. The matching that the detector rests on:

- The two lines stand in the same rows. Each half-line (rising or falling
  edge) holds its ramp, sense and output stages in one row, NMOS beside
  PMOS, in the order C V C V, so that each line is the other moved by one
  half, and each role (ramp node, starved node, sense output) keeps the
  same track in every half. No trunk of another net crosses the
  half-lines; the supplies, the bias and the doubled clock rise at the
  left of every row.
- The starving devices are split in halves and stand C V V C for the
  rising pair and V C C V for the falling pair, each under its two
  half-lines, and each pair's starved nodes are drawn at equal length.
- The comparator's two halves are mirror images in its first two rows, the
  clock-loss pump between them, and every device that meets a line output
  stands in those two rows. The four line outputs are drawn at equal
  length in each channel, with no neighbour on the next track, and the
  two of each race four tracks apart.
- The bank is one row of 4.2 um units, binary weighted, with a dummy unit
  (all terminals on VDD) at each end.

The first drawing measured 194.2 by 395.3 um (0.077 mm2), and the present
one 194.2 by 407.3 um (section 8.8), of which the MIM
capacitors take the upper 55 %. Signoff's pex item (signoff run on
signoff/andecap_detector.toml) extracts 3.42 pF of wiring, of which 2.16 pF
sits on VFILT (mostly the plates of its own capacitor) and 0.63 pF on the
nets that switch with the clock. DRC (KLayout and Magic) shows no error and
LVS matches, in that run and in every build below. The layout plot,
doc/layout.png, is drawn by layout/plot_layout.py from the GDS.

Wiring capacitance of the matched nets, read from the extracted netlist of
the final layout (total to every other net, in fF):

| Net | constant line (C) | variable line (V) |
|---|---|---|
| rising ramp node NR | 3.93 | 3.92 |
| falling ramp node NF | 3.91 | 3.91 |
| rising starved node PR | 10.10 | 10.82 |
| falling starved node PF | 9.22 | 9.47 |
| rising sense output SR | 6.28 | 6.21 |
| falling sense output SF | 6.17 | 5.81 |
| rising output (CKP, INP) | 21.27 | 21.33 |
| falling output (CKN, INN) | 22.92 | 22.75 |

The schematic estimated 1.5 fF on each ramp node and 3 fF on each output.

### 8.2 Layout attempts

Each attempt below was built, checked by DRC and LVS and extracted; the
capacitances are from signoff extract.

1. One stack of rows with a channel per row and every track the full span
   of its pins: the ramp nodes carried 14.6 and 17.5 fF (C and V), the
   outputs 37 to 48 fF, and the detector bench lost SW at 50 and 100 mV
   below VFILT because CKN carried 9 fF more than INN.
2. Each half-line in one row, NMOS beside PMOS, and tracks shared by span:
   ramp nodes 4.3 to 4.6 fF, outputs 31 to 33 fF.
3. Half-lines as translated copies with written tracks, outputs isolated
   and drawn at equal length, the comparator's input devices in two rows
   and no foreign trunk across the half-lines: the figures of the table
   above. The nets that switch with the clock still carry 0.63 pF in all.

### 8.3 Design failures on the extracted detector

27. The doubler's two 40 um resistors gave a quarter-period delay of 0.3 ns
    on the schematic, but with the extracted wiring of their delay nodes
    and of the inverters that read them the delay reached 0.92 ns, close
    to the 1 ns half-period, and CLKD stopped doubling (the idle bench saw
    CLKD at 500 MHz and 231 uA). The inverters and the CLKD driver are now
    two to three times wider, and the resistors 8 um long: CLKD is high for
    0.44 ns of each nanosecond at tt. Shorter resistors (3 and 6 um) gave
    0.26 to 0.40 ns, which the rising half-lines could not use, and
    trimmed worse at tt.
28. The constant line draws its switching charge from VFILT through the
    filter resistance, and its extracted wiring is five to ten times the
    estimate: the trim probes of the extracted detector read 48.5 mV at
    code 0 and 101.5 mV at code 16 at tt, against 18 and 31 mV planned.
    The bank and the base were re-solved for the extracted current: every
    conductance is 1.83 times the first solution (units of 4.2 um, base
    474 ohm), and trim now lands at tt (40.5 mV at code 18). The filter
    pole moves up by the same factor, near 15 MHz, since the capacitor was
    not enlarged.
29. At the slow and fast corners the re-solved law does not serve. At fast
    the probes read 93.0 to 100.5 mV from code 0 to code 16, so the
    variable line reads about 60 mV later than the droop; at slow no
    decision sets SW up to 100 mV of FORCE below VDD (trim on
    signoff/andecap_detector.toml, signoff run). The ramps of the
    extracted lines take most of their CLKD window (the starved current
    charges about 4 fF more on each ramp node and 7 fF more on each
    starved node than the schematic), so a ramp at the edge of its window
    decides by whether it finishes, not by its supply. Not fixed: the
    ramps need more current or less wiring (section 8.5).
30. With 0.63 pF of switched wiring at up to 1 GHz the idle current is
    815 uA at tt (signoff run, idle, on the extracted detector; 702 to 797
    uA in `signoff sim` runs of the earlier layouts), against the row's
    400 uA. Even 2 fF on
    each of the 30 nets that switch with the clock would cost about 100 uA
    at 1.8 V and 1 GHz, which with the schematic's 330 uA is over the row,
    so quiescent cannot be met by layout alone.
31. The estimated wire loads had to leave the detector's blocks, because
    LVS refuses ideal elements (signoff run: "the schematic holds ideal
    elements, which can't be drawn"). The blocks' own benches (doubler,
    line, comparator) therefore run on schematics without wiring, and
    their figures say so; every macro bench and the detector bench run on
    the extraction.

32. Drawing the script met four traps, each fixed in the script. Magic
    extracted no poly resistor once a DRC check had run in the same
    session (checks while drawing extracted first from then on, and with
    guard 0 the generator drew no well for the resistor to extract in); a
    generator cell placed by its lower-left corner landed 0.27 um off for a resistor, so every
    device is placed by its origin; the generator joins the MIM units of a
    column only, so each column gets its own pins; and a metal3 trunk
    across a row of capacitors shorted VFILT to VSS through a bottom plate,
    so every trunk that reaches the filter capacitor passes the smaller
    capacitors at their left, 1.34 um or more away (capm.11).
33. A via pad wider than its track left notches that Magic's DRC counts as
    spacing errors (met2.2), and one tap at the end of a long group left
    diffusion 15 um from it (LU.3). Tracks are as wide as the pads, and a
    tap stands after every 10 um of devices.

### 8.4 Schematic and extracted, side by side

Extracted: `signoff run` of both configurations on a clean clone of
ecb5d44, run side by side. Schematic: the latency revision's schematic with
its estimated wire loads, `bash .ci/run` at 95f9c5c (sections 3 to 5). A
`signoff run` of the present schematics without wire loads, before the law
was re-solved and the doubler resized, gave 4.99 dB at tt and 2.80 dB at
fast, 64.35 mV at code 31 and 330 uA (signoff run at fc1d48e's cells); it
is neither the circuit of record nor its extraction, and is kept only as a
guide to what the wire loads were worth.

| Row | Extracted | Schematic |
|---|---|---|
| suppression (tt, slow, fast) | 1.29 dB, no value, 1.34 dB | 4.62, 3.74, 4.11 dB |
| loop_settles | 0, no value, 0 | 0 at every corner |
| trim_landing, macro (18 samples) | tt 39.0 to 61.0 mV, fast 40.0 to 92.5 mV, slow no threshold | 38.0 to 43.0 mV |
| trim_landing, detector alone | 40.5 mV tt, 93.0 mV fast, slow no threshold | (new row) |
| held_over_temperature | 48.5 mV at -40 C, 41.0 mV at 105 C | 35.5 and 44.5 mV |
| code_monotonic | -0.35 mV | 0.50 mV |
| code_span_low | 21.15 mV | 18.2 mV |
| code_span_high | 141.55 mV | 81.15 mV |
| code_step | 17 mV | 7.45 mV |
| offset_sigma | 17.1 mV over 14 samples, 6 gave no value | 16.2 mV over 19 |
| untrimmed_mid (stretch) | 37.0 mV tt, 96.5 mV fast, no value slow | 31, 33, 34 mV |
| ripple_immunity | 0 at tt, no value at slow | 0 at every corner |
| quiescent | 815 uA | 391 uA |
| startup | 53.5, 500, 80.6 ns | 54, 70, 79 ns |

The ringing at tt reads a 1.29 dB damping (signoff run, ringing/tt: worst
of eight phases). In the codes run V_SW runs 1.13 times the filter drop at
code 0 and 1.82 times at code 31 (VDD - VFILT 18.7 to 77.8 mV), where the
schematic held it within 1.5 mV of the drop: the extracted lines no longer
read the droop one to one.

### 8.5 What the extracted detector needs

This section records the drawn detector of ecb5d44; sections 8.7 to 8.9
follow the attempts made after it. As drawn at ecb5d44, the extracted
detector misses every main row at a corner, and the cause is one: the wiring of the nets that switch with the clock is 0.63 pF where the
plan's estimate was near 0.1 pF. Three layout attempts (section 8.2)
brought the ramp nodes from 15 to 4 fF and matched the two lines within
0.7 fF on every node, but cannot bring the total near the estimate with
one-finger devices in rows and channels. Three things follow, each
measured above: the constant line draws its switching charge from VFILT
(items 28, 30), the ramps of the extracted lines use most of their CLKD
window, so that at slow and fast a decision turns on whether a ramp
finishes (item 29), and the idle current doubles (item 30). The next
revision must either draw the lines and the comparator as compact cells
(shared diffusion, multi-finger devices, wiring in a few um) or re-solve
the lines for a ramp of about 10 fF (more starved current, a wider CLKD
window), and re-solve the law at every corner rather than at tt. The rows
stay pending with these figures; suppression, trim_landing and
held_over_temperature were to be met on the extracted detector, and only
held_over_temperature is.

### 8.6 Simulation cost

`signoff run signoff/andecap.toml` on the extracted detector took 56.2
minutes and 257 CPU minutes (its rows 3153 s, the planted fault 220 s),
and `signoff run signoff/andecap_detector.toml` 27.8 minutes and 31.7 CPU
minutes, both on a clean clone of ecb5d44 and side by side on the 8 cores
(DR20). Before extraction the macro's run took 39.5 minutes and 158 CPU
minutes (section 7). The codes bench still sets the wall time; the
extracted netlist adds 702 capacitors and slows every deck. CI runs both
configurations side by side and is over its 30-minute aim by the codes
bench alone: `bash .ci/run` on a clean clone of be1b935 took 55.9 minutes
and 307 CPU minutes, with both configurations OPEN and the same figures
as above.

### 8.7 Fourth attempt: stages sized for the wiring, law re-solved

Stage timings on the extraction of ecb5d44, read from ad hoc ngspice
decks outside the project (the extracted detector with the array's input
stage, FORCE held 0, 40 and 80 mV below VDD at code 16, every node of both
lines saved at 5 ps), showed where the time went:

- The CLKD windows of the extraction are far from half a nanosecond: CLKD
  is high for 431 to 467 ps at tt, 355 to 387 ps at fast and 581 to 729
  ps at slow, and low for the rest of each nanosecond (297 to 373 ps at
  slow). The rising half-lines work inside the high window and the
  falling ones inside the low window.
- The starved node PR, precharged to VL, carries 10 fF of wire, and the
  ramp node 4 fF. When the switch closes, charge sharing lifts the ramp
  node to about 1.2 V at once (at tt); the starved current, about 13 uA,
  adds only 0.1 V in the next 300 ps. The sense inverter then fights at
  that level: from the ramp crossing VL/2 to the line output crossing it
  took 300 ps at tt (falling half) where the schematic takes 100 ps. The
  rising outputs did not finish inside their window at tt and fast, nor
  the falling ones at slow.

The sense inverters (0.84/0.42 to 1.68/0.84 um), the output inverters
(1/0.5 to 4/2 um) and the clock inverter that makes INB (1/0.5 to 3/1.5
um) were sized for the wiring, in the schematic and the layout. The larger
stages draw more of the constant line's charge from VFILT, so the filter
law was solved again: the base resistor 2.9 to 1.81 um long, and the code
units 0.48 um long (every unit conductance 2.93 times the schematic's
first solution) with the hysteresis segment kept at 0.625 um. DRC and LVS
stay clean; the cell is 77539 um2 (signoff run, 64819d1).

The law, read by the ramp bench (`signoff sim
signoff/andecap_detector.toml ramp`, FORCE falling 1 mV/ns, on 64819d1
with the bench added), V_SW and the filter drop VDD - VFILT in mV:

| Corner | code 0 | code 16 | code 31 |
|---|---|---|---|
| tt | 21.8 (drop 14.7) | 32.7 (25.5) | 91.9 (81.8) |
| slow | 47.2 (6.2) | 51.1 (10.7) | 68.8 (31.9) |
| fast | 48.3 (15.2) | 57.4 (25.7) | 107.3 (82.7) |

V_SW stands 7 to 10 mV above the drop at tt, but 37 to 41 mV above it at
slow and 25 to 33 mV at fast. At slow only the rising arbiter decides,
since the falling outputs do not finish inside their window; at fast a
slip on the constant line's rising ramp node alone did not move the
trim (44.0 mV at code 0 with and without it, signoff sim trim, fast), so
the falling arbiter sets the threshold there.

Experiments on edited copies of the extraction (not layouts; ad hoc decks,
FORCE ramp of 1 mV/ns, codes 0, 16 and 31) that did not become the design:

- The constant line's INB couples 4.45 fF to CLKD, the variable line's
  0.85 fF, which makes the constant rising edge 4 to 5 ps late. Making the
  two couplings equal moved the thresholds by less than 4 mV.
- The comparator's set nodes carry 1.9 fF (arbiter A) and 3 fF (B) more
  than its reset nodes, and SET_B_N couples 8.9 fF to RESET_B_N. Balancing
  the loads lowered the tt threshold by 4 to 5 mV and left slow and fast
  as they were; doubling every arbiter device made tt worse.
- The starving device moved below the switch, with its drain on the ramp
  node and the switch at VL, so that no precharged node shares its charge:
  with the replica 1.1 um wide instead of 12 um the offsets at fast fell
  to 10 and 11 mV and at tt to 8 mV, but the rising outputs came 460 to
  630 ps after their edge, past the rising window at tt, and the falling
  outputs at slow did not finish inside theirs.

What the next revision needs: a doubler whose windows stay near 500 ps at
every corner (the extraction spreads them from 297 to 729 ps), starved
ramps without a precharged node between starver and ramp, and a constant
line whose switching charge does not flow through the trimmed resistance.

Results of this attempt (signoff run of both configurations on a clean
clone of 64819d1, side by side):

| Row | This attempt | Before it (ecb5d44) |
|---|---|---|
| suppression (tt, slow, fast) | 2.29, 1.72, 2.82 dB | 1.29 dB, no value, 1.34 dB |
| latency, crossing to SW at tt | 2.18 to 2.87 ns | |
| loop_settles | 0 at every corner | 0, no value, 0 |
| trim_landing, macro (18 samples) | tt 38.5 to 40.5 mV; fast one sample at 58.0 mV, slow two at 93.0 and 101.5 mV (code 0) | tt 39.0 to 61.0 mV, fast 40.0 to 92.5 mV, slow no threshold |
| trim_landing, detector alone | 40.5 mV tt (code 19), 43.5 mV slow and 44.0 mV fast (code 0) | 40.5 mV tt, 93.0 mV fast, slow no threshold |
| held_over_temperature | 36.0 mV at -40 C, 44.5 mV at 105 C | 48.5 and 41.0 mV |
| offset_sigma | 9.2 mV over 15 samples, 5 gave no value | 17.1 mV over 14, 6 gave no value |
| untrimmed_mid (stretch) | 29.0 mV tt, 48.0 mV fast | 37.0, 96.5 mV, no value at slow |
| quiescent | 1021.7 uA | 815 uA |
| startup | 59.0, 500, 79.6 ns at tt, slow, fast | 53.5, 500, 80.6 ns |

The code law at tt, the ripple row at slow and fast and the slow sample of
the offset bench had not finished when that run was stopped; their
figures are from the CI run named in the README. The trim of the detector
alone now lands at every corner, so its row has left signoff/pending, but
at slow and fast on code 0, the bottom of the code range. The planted
slip far_ramp_track (variable rising ramp node on the far track) is no
longer caught: the trim absorbs it and lands at 39.0 to 40.5 mV at codes
24 and 25. far_const_ramp_track (both ramp nodes of the constant line on
the far track) raises V_SW at code 0 to 98.5 mV at fast and 55.2 mV at
slow (signoff sim ramp on the patched copy), past the trim's window; it
is the layout fault of the detector configuration. The start-up row still
fails at slow, because the bench's droop sets no SW there, so the circuit
fault timer_to_vdd still cannot be counted.

### 8.8 Fifth attempt: the comparator sized for its wiring

A trace of every edge after a FORCE step (ad hoc decks outside the project
on the extraction of 64819d1, FORCE stepped 80 mV below VDD at code 16, at
four phases 0.25 ns apart) showed where the rest of the latency went at
tt: from CLKD to the line output 440 ps on the rising half and 340 ps on
the falling half, from the constant edge to the arbiter's decision 240 to
260 ps, and from the decision to the written state 190 ps more. The
arbiters' regenerative nodes carry 15 to 27 fF of wire, SET_B_N couples
8.9 fF to RESET_B_N, and the set nodes carry 1.9 and 3 fF more than the
reset nodes.

Every arbiter device (input pair, tail, regenerative pair, precharge and
the input pins' dummies), the set inverters, the set-side dummies and the
four state writes were doubled, first in a copy of the extraction and then
in the schematic and the layout; the feet, the clock-loss devices, the
pump and its dummies (XKD2, XKD4) keep their sizes. (In the copy, doubling
the pump dummies too had left each variable pin 0.66 um of gate heavier
than its constant pin and lowered the thresholds by a further 2 to 4 mV; the
drawn design keeps them matched.) DRC and LVS stay clean; the cell is
194.2 by 407.3 um, 79092 um2 (signoff run --only drc,lvs,pex).

From the FORCE step to SW, the same trace (ns, worst and best of the four
phases):

| Corner | Before (64819d1) | Comparator doubled (2b32fd9) |
|---|---|---|
| tt | 1.22 to 1.89 | 0.92 to 1.36 |
| fast | 1.12 to 1.60 | 0.76 to 1.23 |
| slow | 2.13 to 2.87 | 1.98 to 2.72 |

The law by the ramp bench (`signoff sim signoff/andecap_detector.toml
ramp`, on a clone of 2b32fd9), V_SW and the filter drop in mV:

| Corner | code 0 | code 16 | code 31 |
|---|---|---|---|
| tt | 22.7 (drop 16.3) | 34.7 (28.3) | 97.7 (89.7) |
| slow | 23.1 (6.5) | 28.8 (11.3) | 49.0 (33.8) |
| fast | 27.3 (16.9) | 38.4 (28.5) | 100.4 (91.5) |

V_SW now stands 6 to 8 mV above the filter drop at tt, 9 to 10 mV at fast
and 15 to 18 mV at slow, against 7 to 10, 25 to 33 and 37 to 41 mV before.
The trim of the detector alone lands in the middle of the code range at
every corner: 39.5 mV at code 20 (tt), 39.5 mV at code 18 (fast) and 40.5
mV at code 25 (slow) (signoff sim trim on a clone of 2b32fd9). With the
lower offsets both planted slips are caught: with the variable rising ramp
node on the far track the trim lands at tt (40.5 mV, code 25) and fast
(44.0 mV, code 26) but finds no threshold at slow; with both constant ramp
nodes on the far track V_SW at code 0 reads 88.4 mV at fast (signoff sim
ramp on the patched copy), past the trim's window.

The slow corner keeps one arbiter. There the CLKD low windows last 250 to
410 ps, and in one of the two low phases of each clock period CLKD falls
only to 0.44 V; the falling half-line needs about 450 ps from its edge to
its output, so no falling decision is made, and SW waits for the rising
arbiter once a nanosecond. The doubler's delay spreads from about 370 ps
(fast) to 625 ps (slow), most of it in its poly RC and its resistor and
capacitor corners; for both half-lines to decide at every corner, the line
chain would have to fall to about 220 ps at tt, half of what the drawn
lines take. Tried on a copy of the extraction and not kept: a skewed sense
inverter (NMOS 2.5 um, PMOS 1 um) with 6/3 um output inverters set no SW
at all at slow. Nor does the slow corner tolerate another doubler delay:
with the doubler's resistors 5, 10 or 12 um long instead of 8 um (copies
of the extraction of 2b32fd9), no step set SW at slow, while tt and fast
moved by less than 0.1 ns; the slow corner works in a narrow band of the
doubler's delay.

A `signoff run` of both configurations on a clean clone of 2b32fd9,
stopped once the ringing, trim, held, ripple, startup and idle benches
had finished (the codes and offset benches had not), gave: suppression
3.44 dB at tt (worst of eight phases, 3.44 to 4.54 dB, latency from the
crossing to S3 1.53 to 2.27 ns), 3.65 dB at fast and 1.46 dB at slow, where
SW never rose during the ring; trim_landing in every finished sample
(38.5 to 40.5 mV); held_over_temperature 36.0 and 43.0 mV; ripple 0
toggles at every corner; startup 500 ns at slow; quiescent 1146.8 uA; the
detector configuration passed DRC, LVS and its trim at every corner. The
slow ring set no SW because, in normal operation, the rail's own droop
slows the doubler: after an 80 mV step of the rail at slow (ad hoc deck on
the extraction, code 25, at -40 C and at 27 C) CLKD stopped doubling and
SW never rose, where a FORCE step of the same depth in test mode set it.

### 8.9 Sixth attempt: a static XNOR in the doubler

At slow the doubler's pass-gate XOR passed its output's high level
through the idle transmission gate and a PMOS pass device; X rose in
250 ps, the short low phase of CLKD stopped at 0.44 V in one of the two
phases of each clock period, and with the rail 80 mV low CLKD stopped
doubling. The XOR is now a static complementary gate, X = XNOR(CKT, DLT),
two stacked pairs of NMOS at 1.68 um and two of PMOS at 3.36 um, so that
X swings from rail to rail through no more than two devices in series.
Tried first on a copy of the extraction of 2b32fd9 (doubling the
pass-gate XOR and the CLKD driver instead had not helped); DRC and LVS
stay clean and the area is unchanged (79092 um2).

After an 80 mV step of the rail in normal operation at code 25 (ad hoc
decks on the extraction of 80f0229), SW first rose after:

| Corner | -40 C | 27 C |
|---|---|---|
| tt | 1.76 ns | 1.77 ns |
| slow | 2.13 ns | 2.01 ns |
| fast | 1.32 ns | 1.39 ns |

where on 2b32fd9 slow never set SW at either temperature. In test mode
(FORCE stepped 80 mV at four phases, code 16) SW rose 0.94 to 1.42 ns
after the step at tt, 0.80 to 1.19 ns at fast and 1.38 to 2.99 ns at slow.

The law by the ramp bench on a clone of 80f0229, V_SW and the filter drop
in mV:

| Corner | code 0 | code 16 | code 31 |
|---|---|---|---|
| tt | 22.6 (drop 16.2) | 32.8 (28.0) | 92.7 (87.0) |
| slow | 28.1 (9.9) | 36.0 (17.1) | 68.0 (50.4) |
| fast | 27.4 (16.9) | 38.3 (28.5) | 99.4 (90.4) |

With CLKD swinging fully at slow, the constant line draws more charge
there and the slow law rises towards the others (code 31 at 68.0 mV
against 49.0 mV); V_SW stands 18 to 19 mV above the drop at slow, 6 to 10
mV at tt and 9 to 11 mV at fast.

Results (signoff run of both configurations on a clean clone of 80f0229):
suppression 3.35 dB at tt and 3.36 dB at fast (met), 1.25 dB at slow;
trim_landing 15 of 18 samples (three at code 0 read 45.5 to 47.0 mV);
held_over_temperature 35.0 and 43.5 mV; code law 19.15 to 90.45 mV with a
top step of 10.55 mV; offset sigma near 12.9 mV over 19 samples; ripple 0
toggles and loop_settles 0 at every corner; startup 77.5, 54.1 and 92.6 ns
(met); quiescent 1157.4 uA. The detector configuration passes DRC, LVS and
its trim at every corner (39.5 to 40.5 mV); far_const_ramp_track is caught
at every corner, far_ramp_track and timer_to_vdd are not (signoff/pending).

## 9 Sign-off run cost

The whole sign-off run of both configurations took about 286 CPU minutes,
more than a two-core machine gives in CI's time. Architecture, section 4,
sets the budget at 160 CPU minutes for both configurations, with no bench
above 20 CPU minutes at one corner (DR26).

### 9.1 Method

Every ngspice run of `bash .ci/run` was timed by `/usr/bin/time` through a
wrapper early on PATH, outside the repository, that appends the user and
system seconds, the run folder and the command line of each run to a log.
A short script sums the CPU minutes by configuration, bench and corner
from the run folder (build/signoff/CONFIG/spec/BENCH/CORNER/...); a
planted fault's runs are counted under the fault. DRC, LVS, extraction and
the Tcl tests take under 2 CPU minutes in all and are not in the tables.

### 9.2 Before

`bash .ci/run` on a clean clone of a677eb6, both configurations side by
side on 8 cores: 285.7 CPU minutes (the macro's configuration 238.5 in
63.3 minutes, the detector's 47.2 in 21.1 minutes), 283.8 of them in
ngspice. CPU minutes of ngspice:

| Configuration | Bench | tt | slow | fast | All | Runs |
|---|---|---|---|---|---|---|
| macro | trim (18 samples) | 32.9 | 25.5 | 33.2 | 91.6 | 138 |
| macro | ringing | 14.4 | 13.7 | 14.3 | 42.3 | |
| macro | codes | 34.0 | | | 34.0 | 64 |
| macro | offset (20 samples and the three corners) | 21.4 | 0.8 | 0.8 | 23.0 | |
| macro | ripple | 5.4 | 5.0 | 5.4 | 15.7 | |
| macro | startup | 4.1 | 3.8 | 4.1 | 12.0 | |
| macro | held (-40 and 105 C) | 8.1 | | | 8.1 | |
| macro | idle | 0.7 | | | 0.7 | |
| macro | fault timer_to_vdd (startup) | 3.4 | 3.3 | 3.5 | 10.2 | |
| detector | trim | 2.5 | 2.4 | 2.6 | 7.5 | |
| detector | fault far_const_ramp_track (trim) | 8.7 | 7.3 | 11.8 | 27.9 | 58 |
| detector | fault far_ramp_track (trim) | 4.1 | 2.8 | 3.9 | 10.8 | |

Two benches were over 20 CPU minutes at one corner (codes and trim at tt
and fast), and the trims made a third of the run. Every trim ran six or
seven full sweeps, each after FORCE had been held at VDD for five filter
time constants, at least 60 ns; a threshold read on the extraction cost
about a CPU minute. An ngspice run costs 5 to 7 s to start and about 0.2 s
of CPU per simulated ns on the extracted detector.

### 9.3 What changed

No row's definition, corner, sample or limit changed, and the circuits
did not change; only the benches and the Tcl around them.

- The code search reads whether V_SW lies above or below 40 mV, so each of
  its sweeps covers 37 to 43 mV in the specification's 0.5 mV steps and
  ends at SW's first rise. A code whose reading is needed outside that
  window (the last code and the next one up, if the window did not find
  them) is read in full from 10 mV short of its prediction.
- After a code change FORCE is held at VDD while VFILT settles from the
  level that the previous code left, for as long as that change needs:
  1.5 times the new code's filter time constant times ln(dV / 0.1 mV), at
  least 30 ns (item 36), in whole clock periods.
- Every bench that needs the trimmed macro (held, ringing, ripple,
  force_check) takes the code from the trim it runs and starts its decks
  from that code's running level, read at the end of the last hold.
- In the ringing bench phase 0 runs to 400 ns after the step and gives the
  late toggles; the other seven phases end 80 ns after the step, where the
  rail's extremes have passed. Phase 0 prints its peak-to-peak over both
  lengths: 109.40, 145.21 and 123.34 mV at tt, slow and fast, the same over
  400 ns as over the first 80 ns (signoff run of section 9.4).
- The codes bench reads each code in 0.1 mV steps in place of 0.05 mV,
  since the rows need monotonic steps and 8 mV, and each code's coarse
  sweep starts 1 mV short of the code below.
- The time step stays 20 ps, and no ngspice option was changed: KLU was
  slower on these decks (43.6 against 39.2 s for one sweep at tt).
- The planted faults run the same benches as before.

The threshold read still repeats: four 0.05 mV reads of code 16 from four
starts, then one after code 0 and one after code 31, read 31.00 to
31.08 mV, a spread of 0.08 mV against 0.3 mV
(`signoff sim signoff/andecap.toml repeat --corner tt` at 759b656). From a
20 to a 10 ps step codes 0 and 1 move by -0.05 and +0.10 mV, one read step
(timestep/tt at 759b656). Before the 30 ns floor the settle was tried at
60, 40, 30 and 20 ns on code 16: tt read 31.0, 31.05, 31.0 and 30.95 mV and
slow 24.55, 24.55, 24.55 and 24.45 mV (fine reads of code 16 in
`signoff sim` runs on the extracted detector, with the floor changed for
each run and not committed), so 30 ns is the shortest that reads as 60 ns
does.

### 9.4 After

`taskset -c 0,1 bash .ci/run` on a clean clone of 759b656, on two
cores of this machine with `../shared` beside it: green, the macro's
configuration SIGNOFF OPEN and the detector's SIGNOFF PASS, in 55.6
minutes of wall time and 106.2 CPU minutes (user and system time of the
whole command), 104.7 of them in ngspice. CPU minutes of ngspice:

| Configuration | Bench | tt | slow | fast | All | Runs |
|---|---|---|---|---|---|---|
| macro | trim (18 samples) | 6.4 | 6.4 | 7.3 | 20.2 | 99 |
| macro | ringing | 4.9 | 5.0 | 5.0 | 14.8 | 42 |
| macro | codes | 12.0 | | | 12.0 | 64 |
| macro | offset (20 samples and the three corners) | 15.6 | 0.5 | 0.5 | 16.6 | 34 |
| macro | ripple | 2.4 | 2.1 | 2.5 | 7.0 | 24 |
| macro | startup | 3.2 | 2.9 | 2.7 | 8.8 | 3 |
| macro | held (-40 and 105 C) | 2.5 | | | 2.5 | 12 |
| macro | idle | 0.6 | | | 0.6 | 1 |
| macro | fault timer_to_vdd (startup) | 3.2 | 3.2 | 3.5 | 9.8 | 3 |
| detector | trim | 0.9 | 0.7 | 1.1 | 2.7 | 15 |
| detector | fault far_const_ramp_track (trim) | 2.3 | 1.5 | 3.3 | 7.1 | 30 |
| detector | fault far_ramp_track (trim) | 0.8 | 0.9 | 0.9 | 2.6 | 16 |
| | all | | | | 104.7 | |

The macro's configuration takes 92.3 CPU minutes of ngspice and the
detector's 12.5, against 236.6 and 46.2 before; the largest bench at one
corner is the offset bench at tt, 15.6 CPU minutes for its 20 samples. The
trims fell from 91.6 to 20.2 CPU minutes and the codes bench from 34.0 to
12.0. The offset bench stays on the extraction at tt: its 20 samples are
one fine sweep each, and the mid code's read is what the row judges.

The rows read as they did at 80f0229 except where the read itself
changed. Ringing gives 3.33, 1.25 and 3.37 dB at tt, slow and fast, the
same phases and latencies; held 35.0 and 43.5 mV; ripple 0 toggles;
quiescent 1157.4 uA; startup 77.5, 54.1 and 92.6 ns. The code law in
0.1 mV steps reads 19.2 to 90.5 mV with steps of 0.4 to 10.5 mV (10.55 mV
in 0.05 mV steps). The offset bench now gives a value for all 20 samples,
12.89 mV (item 37). The trim lands 16 of 18 samples within the row, at
37.5 to 45.0 mV; three samples stop at code 0 (45.0 and 47.0 mV at fast,
47.0 mV at slow) as at 80f0229. The other landings spread more than the
39.0 to 40.5 mV of 80f0229: at slow the law's steps near 40 mV reach
4.5 mV and more in some samples (sample 4 reads 37.5 mV at code 29 and
42.0 mV at code 30, sample 2 37.5 mV at code 10 and above 43 mV at code
11), so the nearer code is up to 2.5 mV away. The landings of 80f0229 at slow
rested in part on misread sweeps (item 34). `signoff sim
signoff/andecap.toml trim --corner slow` on a clean clone of a677eb6 (the
benches of 80f0229) found SW high first in the second step's slot in 10 of
its 42 sweeps, and read each as its first level plus 0.5 mV: samples 4 and
5 read codes 24, 28, 26 and 25 alike as 37.5, 54.0, 44.0 and 40.5 mV and
landed at code 25. The same run of the benches of 759b656 reads code 28 of
sample 4 below 37 mV, code 29 at 37.5 mV and code 30 at 42.0 mV, and
sample 5 at code 25, 39.0 mV.

In the detector's configuration the trim lands at 39.5, 40.5 and 39.5 mV,
far_const_ramp_track fails it at every corner (51.5 to 87 mV), and
far_ramp_track now fails it at slow (31 mV, code 31, the top of the range)
where it read 40.5 mV before item 34 was fixed. timer_to_vdd is still not
caught (81.6, 83.3 and 92.1 ns against 100 ns) and stays a listed miss.

### 9.5 Design failures met

34. The first FORCE step was reached by a 2.1 ns ramp but read over only
    0.8 ns, while SW takes about 2 ns at slow to rise after its level is
    reached. A sweep that started past the threshold therefore read SW's
    rise as its second step, half a millivolt past its first level however
    far below it the threshold lay, and never restarted. This was behind
    far_ramp_track's 40.5 mV at slow, which left that planted slip
    uncaught, and behind some trim landings of 80f0229 (section 9.4). The
    first level's slot is now as long as the others after its ramp, and a
    sweep whose first step finds SW set restarts 10 mV nearer VDD.
    far_ramp_track is now caught (section 9.4).
35. ngspice's `stop when` at a breakpoint ends a transient at slow with
    "doAnalyses: ... Too many iterations without convergence" and "pause
    requested" after its "condition met: stop" line. The reader took that
    for a failed run. It now accepts those lines only after the stop
    condition was met, and a run that ends so without the condition still
    fails (tcltest cases).
36. A hold shorter than 30 ns from the operating point read code 16 0.1 mV
    low at slow: with the clock still at the operating point the rail
    rings through the package for about 25 ns. The settle has a floor of
    30 ns.
37. In the offset bench at tt sample 17 gave no value: its V_SW lies
    below the sweep's first step (22.0 mV), and a latch can decide before
    SW sets. A sweep whose first step finds SW set now restarts 10 mV
    nearer VDD (item 34), and in the offset bench one whose first step
    finds either latch set starts again 10 mV nearer VDD. All 20 samples
    give a value: sample 17 reads 18.5 mV, and sample 10, whose latch B was
    set at the first step, 22.5 mV (run of section 9.4).

## 10 Model

### 10.1 The model

model/andecap.sv models the macro on the bench's supply network in real
numbers, with one fixed step of 1 ps. The package (R and L), the other
on-chip capacitance and the 30 mA load step with its 1 ns edge are those
of the transistor benches. The detector compares the droop of VDD below
its own low-pass (one pole, the filter's time constant) with V_SW, and
with V_SW less the hysteresis while DUMP is high. A droop past the
threshold sets DUMP once it has lasted the set delay of its phase in the
clock period, and a droop back under the release threshold clears DUMP
once it has lasted the release delay. The delays are those of the
detector's own response to droops at eight phases, interpolated around
the period, so they hold the decision grid and the latency together. S3 then
links the halves after the actuation delay, and its current is the
measured link current down to a knee of 0.3 V of headroom. The halves
leave the rail while they are linked, and each is refilled by its own
measured current and joins the rail again once it is full. The decision
state and the switch sequence are synthesisable modules (andecap_state
and andecap_switches), and the rest is plain real arithmetic.

The bench `model` (benches/model.tcl) runs every block run at the
corner through the header and netlist that signoff gives it, after the
trim at 27 C, and prints the parameters that it used. No parameter is
typed in from an earlier run. The parameters come from these runs:

| Parameter | Block run |
|---|---|
| V_SW at the trimmed code, release threshold, VDD - VFILT | the detector alone in test mode at the corner's temperature, FORCE stepped down in 0.5 mV steps past the set threshold and back up in 1 mV steps, SW read as the trim reads it |
| R(code) with the hysteresis segment off and on | DC runs of the filter at every code, across the running drop, with the bias off |
| Filter time constant | the filter stepped by 10 mV, VFILT read at three equally spaced times |
| Set and release delay at eight phases, doubled clock edges | eight extracted detectors on stiff rails, each given a droop shaped as the passive ring's first trough (130 mV in 3 ns, held 1 ns, back in 4 ns) at its own phase |
| Link current, actuation, refill currents, half capacitance | the array with a 2 ns decision on a quiet rail, and its return from a full flip |

V_SW at another code follows DR10: the drop I_CDL·R(code) scaled from the
trimmed code's running drop by R(code)/R(trim), plus the offset measured
at the trimmed code. The hysteresis at another code is the filter
segment's part, I_CDL times the change of R(code) that it makes, plus
the rest of the measured hysteresis, which the comparator's load gives.
The bench then rings the transistors (the passive 200 pF and the eight
phases, each over 80 ns) and the model at the same step times, and
prints `suppression_error_db`, the difference at the worst transistor
phase, with both suppressions.

### 10.2 Agreement with the transistors

The model was built three times, each time at the three corners with
`signoff sim signoff/andecap.toml model` on the work tree that followed
1e82d7b (extracted detector, schematic array). The transistor suppression
is the worst of the eight phases over 80 ns, and the model is rung at the
same step times.

1. Decisions on a sampled grid: the four crossings of CLKD at rest, moved
   by one fitted lead, and one fitted latency from the sample to DUMP, both
   from droop steps 30 mV past V_SW at eight phases. At tt the model gave
   3.81 dB against 3.37 dB (0.44 dB), but the fit left residuals of 0.24 ns
   on the set and 0.39 ns on the release, because the four decisions of a
   period are not alike (item 38). It was run at tt only.
2. A delay table in place of the grid: the delay from each step to DUMP at
   its phase of the clock period, interpolated around the period. With
   steps 30 mV past V_SW the error was 0.60 dB at fast, and at slow two of
   the eight steps set no DUMP within their 4 ns, so the bench gave no
   value. With steps 60 mV past V_SW three phases at slow still set none
   and were given 4 ns as a bound. The error was then 0.44 dB at tt,
   0.61 dB at fast and 4.59 dB at slow, where the model gave -3.35 dB
   against 1.25 dB. At slow the steps' release delay was 3.2 to 4.1 ns,
   which held the model's dump long enough to empty the halves.
3. The same table from droops shaped as the passive ring's first trough
   (130 mV in 3 ns, 1 ns there and back in 4 ns), timed from the droop's
   crossing of V_SW and of V_SW less h, the droop being VFILT plus its drop
   at rest less VDD. This is the model now in the project.

The third model's figures are listed below.

| Corner | Code | Transistors, worst phase | Model, same phase | Error | Model, worst phase |
|---|---|---|---|---|---|
| tt | 21 | 3.37 dB (phase 2) | 2.72 dB | 0.64 dB | 2.63 dB |
| slow | 23 | 1.25 dB (phase 1) | -0.10 dB | 1.35 dB | -3.37 dB |
| fast | 18 | 3.37 dB (phase 0) | 3.56 dB | 0.19 dB | 2.86 dB |

The row is met at tt and fast and missed at slow, 1.35 dB against 1 dB,
after three attempts, so it stands in `signoff/pending` with that figure.
At slow the ramps of phases 0 and 7 set no DUMP at all, as the transistor
rings of phases 0 and 7 set SW only 20 ns after the step, and the release
took 2.3 to 4.1 ns after the droop came back under V_SW less h, against
0.2 to 1.6 ns at tt. The model's dump then runs on into the overshoot
(phases 6 and 7 at -3.4 and -3.1 dB): through the link it moves 90.4,
105.7 and 105.5 pC in phases 1, 6 and 7, where the transistors move 80.6,
73.8 and 89.0 pC. A closer model of the slow detector would need a
release that follows each decision of the period, since the slow corner
decides on one clock edge in two (design notes, section 8.9). The
detector's next revision decides on four edges with full windows, which
the delay table can follow.

The passive rings agree within 1.1 % (177.46 mV on the transistors and
175.76 mV in the model at tt, 173.09 and 171.25 mV at slow, 181.89 and
180.16 mV at fast). The model's halves take the capacitance read from the array's refill
slope, 104.7 pF at tt, 117.1 pF at slow and 93.4 pF at fast, where the
MIM's nominal is 100 pF.
### 10.3 Resonance sweep

`make resonance` runs the bench `resonance` at tt, slow and fast. Each
run makes the model's block runs and the trim as the model bench does,
then moves the resonance from 10 to 300 MHz by the package inductance,
L = 1/((2 pi f)^2 C) with C the 400 pF and both halves, at the bench
network's own Q (4.94 at tt, 4.84 at slow, 5.03 at fast), with the
trimmed code. Each ring runs for five periods of its resonance and at
least 80 ns, at eight step phases, and the worst phase against the
model's own passive ring is the figure. The figures below come from
`make resonance` on the circuits and model of 5cf9ed4, before the block
runs' Tcl was tidied with the same decks, which gave the same CSV as three
runs of the bench at the three corners side by side. They are model
figures, and at slow the model is 1.35 dB from the transistors at 65 MHz
(section 10.2).

| Resonance | tt | slow | fast |
|---|---|---|---|
| 10 MHz | -0.99 dB | -0.92 dB | -0.95 dB |
| 15 MHz | -0.46 dB | -0.32 dB | -0.50 dB |
| 20 MHz | 0.23 dB | 0.37 dB | 0.10 dB |
| 30 MHz | 2.15 dB | -0.31 dB | 1.84 dB |
| 40 MHz | 3.83 dB | 0.00 dB | 3.58 dB |
| 50 MHz | 3.85 dB | -3.72 dB | 2.63 dB |
| 65 MHz | 2.58 dB | -1.04 dB | 2.78 dB |
| 80 MHz | -0.54 dB | -5.70 dB | 0.41 dB |
| 100 MHz | -4.67 dB | -9.12 dB | -3.49 dB |
| 130 MHz | -7.58 dB | -9.05 dB | 0.00 dB |
| 160 to 300 MHz | 0.00 dB | 0.00 dB | 0.00 dB |

The macro damps the ring only from about 30 to 65 MHz at tt and fast, and
nowhere at slow. Below 20 MHz the tank's impedance, 26 ohm at 10 MHz
against 4.1 ohm at 65 MHz, makes a ring of more than a volt peak to peak,
against which the array's charge is small. Above
65 MHz the 1.3 to 1.9 ns from the 40 mV crossing to DUMP is a growing
part of the ring's period, so the dump arrives as the rail already rises
and adds to the overshoot (-4.7 dB at 100 MHz at tt). From 160 MHz
at tt and slow, and from 130 MHz at fast, the droop below the filtered
rail no longer reaches V_SW, and the array stays passive (0 dB). The 3 dB row at 65 MHz itself is missed
here by the model at tt (2.58 dB) where the model bench gave 2.72 dB at
the transistors' worst phase: the sweep steps from 40 ns at its own
phases, and puts the resonance at 65.0 MHz where the bench network's is
64.5 MHz.

The sweep of V_SW at 65 MHz runs over the codes whose V_SW by the law
lies from 25 to 60 mV, with the filter's time constant and the
hysteresis of each code. It is listed below.

| V_SW | tt | slow | fast |
|---|---|---|---|
| 25 to 27 mV | 3.36 to 3.13 dB (codes 10 to 12) | -5.53 to -2.05 dB (codes 18 to 20) | 2.04 to 0.56 dB (codes 0 to 2) |
| 28 to 32 mV | 2.96 to 2.69 dB (codes 13 to 16) | -1.03 to -1.04 dB (codes 21 to 23) | 0.87 to 2.17 dB (codes 3 to 9) |
| 32 to 40 mV | 2.65 to 2.58 dB (codes 17 to 21) | -6.53 to -4.29 dB (codes 24 to 27) | 3.02 to 2.94 dB (codes 10 to 16) |
| 41 to 51 mV | 2.34 to 2.20 dB (codes 22 to 25) | -4.59 to -2.30 dB (codes 28 to 30) | 2.82 to 2.65 dB (codes 17 to 22) |
| 54 to 60 mV | 1.57 to 1.56 dB (codes 26 and 27) | -6.32 dB (code 31) | 2.62 to 2.56 dB (codes 23 and 24) |

At tt suppression grows steadily as V_SW falls, from 1.56 dB at 60 mV to
3.36 dB at 25 mV, as the technique's paper shows. At fast it grows from
2.56 dB at 58 mV to 3.37 dB at 33 mV and then falls again to 0.56 dB at
27 mV, where the release threshold, V_SW less 16 mV of hysteresis, lies
near 11 mV. At slow no code damps the
ring in the model. doc/resonance.png shows the frequency sweep.


### 10.4 Planted faults

Two circuit faults in the array are planted for the model, each a patch
to a copy aimed at the typical ringing row. Their effect was read with
`signoff sim signoff/andecap.toml ringing --corner tt` on a patched copy
of the work tree that followed 1e82d7b, and is listed below with three
other slips tried the same way and not planted.

| Slip | Ringing at tt, worst phase | Planted |
|---|---|---|
| none | 3.33 dB | |
| link_replica_wide: the link's replica at 8.4 um for 0.84 um, a tenth of the link current | 0.47 dB | yes, caught |
| link_half_width: the limiter fingers at 50 um for 100 um, half the link current | 3.32 dB | yes, a listed miss |
| the limiter fingers at 200 um, twice the link current | 3.33 dB | no |
| the refill sink and source at twice their width, twice the refill current | 3.33 dB, no late toggles | no |
| the replica's sink (XNS1) at 2 um long, half the starving current | 3.29 dB | no |

The typical row is nearly blind to the array's strength, because the
worst phase's peak-to-peak is the first trough, which comes before the
dump acts, and a link at half or twice its current still removes the overshoot. Only a
link too weak to return the charge lets the overshoot through. The model
follows such faults through its block runs: with the refill at twice its
width it gave 3.47 dB where it gave 3.81 dB before at tt, and
the transistors 3.37 dB both times (second model of section 10.2).
With link_replica_wide the model bench at tt read a link current of
3.03 mA from its array run, against 28.1 mA, and the model gave 1.54 dB
against 2.72 dB without the fault, while the transistors gave 0.51 dB
(`signoff sim signoff/andecap.toml model --corner tt` on a patched copy),
so the fault moves the model and the typical ringing row catches it.

### 10.5 Design failures met

38. A sampled grid with one latency could not hold the detector: the four
    decisions of a period differ by up to 0.5 ns in their delay from a
    droop step (0.90 to 1.46 ns at tt), so any single lead left residuals
    of 0.24 ns. The model takes a table of delays over the period instead.
39. At slow, droop steps of 30 and 60 mV past V_SW set no DUMP at two and
    three of eight phases within 4 ns, and at three within 8 ns, while VFILT
    followed the step with its 8 ns time constant. On a step held for
    8 ns at tt DUMP cleared before the step ended. Steps were replaced by
    droops shaped as the ring's first trough.
40. In test mode the detector alone pulses SW for about 0.5 ns in every
    2 ns near its threshold, and at tt still 8 mV past it: the four
    decisions of a period disagree there. The release read therefore
    takes the first step back at which SW no longer rises at all.
41. Two reads of the model's block runs were cut short by their windows
    at slow. The array's refill slope was read between 45 and 30 % of VDD
    on B1, which at slow had not been reached 30 ns into the run; the run
    now lasts 50 ns. The slow detector's release after a droop took up to
    4.1 ns, longer than the 4 ns in which it was first sought; the release
    is now sought until the end of the droop's read (6 ns after the rail
    is back).

### 10.6 Sign-off run cost

`taskset -c 0,1 bash .ci/run` on a clean clone of 5cf9ed4, on two cores
of this machine with `../shared` beside it, was green, with the macro's
configuration SIGNOFF OPEN and the detector's SIGNOFF PASS. It took 78.8
minutes of wall time and 149.5 CPU minutes (user and system time of the
whole command), against 55.6 and 106.2 minutes for 759b656 (section 9.4).
An earlier run of the same decks before the block runs' Tcl was tidied
took 79.1 and 151.7 minutes.
The model bench ran for 7.4, 6.6 and 6.8 minutes at tt, slow and fast,
one process each, of which the trim takes about 1.5 minutes, the block
runs about 2.5 and the eight transistor rings about 3.5; the model's own
rings take seconds. The two faults on the typical ringing row add one
ringing run at tt each. Every row other than model_agreement read as in
section 9.4, link_replica_wide took the typical row to 0.47 dB and
link_half_width left it at 3.32 dB. The run stays inside the 160 CPU
minutes of the budget, with 10 minutes to spare, so the next revision's
benches must pay for themselves.

`bash .ci/run` on a fresh clone of the same sources as 5cf9ed4 (committed
before it, with these notes not yet written) on all eight cores of this machine, with `../shared`
beside it, was green with the same figures in 28.7 minutes, but took
166.3 CPU minutes, over the 160 of the budget. The same work costs more
CPU time when eight runs share the machine than when two do; why was not
analysed. The budget is therefore met on the two-core measure only, and
the margin does not hold across the two ways of running.

## 11 Two-pair revision on the schematic

### 11.1 The revision

The drawn detector misses the ringing row at slow, the quiescent row and
the offset row for three causes found on its extraction (sections 8.7 to
8.9): 0.63 pF of wiring on the nets that switch with the clock, the XOR
doubler, whose windows depend on the quarter delay and which stops
doubling at slow, and each line's precharged starving drain, which
shares charge onto the ramp node. The revision replaces the doubler by
two line pairs, one launched by each edge of CLK (C0) and one by each
edge of a copy of CLK delayed by d (C90), gives every half-line a clean
ramp, and lets four arbiters, one for each launch edge, write one
set-reset state through short pulses. It stands in revision/ on the
schematic, with estimated wire loads at the wiring budgets of the drawn
core (C0 and C90 12 fF, line outputs 6 fF, ramp nodes 2.5 fF, arbiter
regenerative and drain nodes 5 fF, other clock-rate nodes 2 fF), until
it is drawn and replaces the first drawing in cells/. Its benches run
with `signoff sim revision/revision.toml BENCH --corner C`, written here
as BENCH/C; no row judges them.

The blocks depart from the revised plan in three ways, reviewed as the
plan was (design review, section 9). The hysteresis current is taken in
the lines, which therefore take VBN and HYS (SW on the variable line,
VSS on the constant one), and the comparator holds no hysteresis load.
Each pair of half-lines that never ramp together (0P and 0N, 90P and 90N)
shares one starving device that conducts all the time, steered by two
cascodes whose gates switch just after each trip, so that the starving
gate's charge on the shared VBP stays steady and no node precharged to
the line's supply meets a ramp. The clock repeats every stage of the
delayed path in the direct path, with the starving devices replaced by
full-strength ones, so the gate delays cancel in d.

### 11.2 Block benches

The clock bench (revision/benches/clock.sp) loads C0 and C90 with two line
inputs each and feeds the block from the filter's VBN with IBIAS at
10 uA. Its figures at every corner and crossing are below, against the
gap budget of 0.6 ns and d of 0.4 to 0.6 ns (clock/C).

| Corner | d, rise / fall (ns) | Gaps d and 1 - d (ns) | C90 edges, rise / fall (ps) | Current (uA) |
|---|---|---|---|---|
| tt | 0.506 / 0.497 | 0.506, 0.507 | 70.7 / 58.9 | 148.9 |
| slow | 0.523 / 0.526 | 0.526, 0.497 | 94.8 / 67.4 | 130.0 |
| fast | 0.523 / 0.507 | 0.523, 0.492 | 62.6 / 56.3 | 176.0 |
| slow_high | 0.510 / 0.499 | 0.510, 0.505 | 66.5 / 52.3 | 160.4 |
| fast_low | 0.487 / 0.478 | 0.487, 0.527 | 76.0 / 66.6 | 138.7 |
| fast_rc_high | 0.526 / 0.504 | 0.526, 0.488 | 62.7 / 56.3 | 176.0 |
| slow_rc_low | 0.519 / 0.529 | 0.529, 0.501 | 94.8 / 67.4 | 129.9 |

d holds within 0.48 to 0.53 ns everywhere. The clock draws 130 to 176 uA,
of which about 52 uA at tt charges the loads of C0 and C90 and about
30 uA the estimated 2 fF on each inner node. It puts 17 to 27 mV of
ripple on the filter's VBN, which the VFILT sink, the replica's sink and
IBA share; the effect on them has not been run. d moves by about 7 % for
10 % of IBIAS, and CLK's duty passes straight into the gaps, so the
datasheet states 45 to 55 %.

The line bench (revision/benches/line.sp) runs both lines from the filter
at code 16, with C0 and C90 made by the bench 0.5 ns apart, an arbiter's
input load on every output and the 10 ohm FORCE source. The second cut's
figures are below, the worst of the four half-lines (line/C).

| Corner | Traverse (ps) | Slope (ps/mV) | h (mV) | Supply time constant (ps) | Constant / variable line (uA) |
|---|---|---|---|---|---|
| Budget | 350, 450, 300 | at least 0.8 | 8 to 12 | 50, 60, 50 | |
| tt | 309 | 2.28 | 10.2 | 29 | 154 / 170 |
| slow | 361 | 2.77 | 9.0 | 35 | 135 / 152 |
| fast | 270 | 1.70 | 11.8 to 11.9 | 24 | 175 / 190 |
| slow_high | 330 | 2.97 | 9.0 to 9.1 | 33 | 161 / 178 |
| fast_low | 285 | 1.74 | 11.3 | 24 | 148 / 163 |
| fast_rc_high | 270 | 1.71 | 11.8 to 11.9 | 27 | 175 / 191 |
| slow_rc_low | 360 | 2.77 | 8.9 to 9.0 | 32 | 135 / 151 |

Each line also draws 28 to 39 uA from VDD for its steering gates and local
clock inverters. Every ramp starts from its reset level with no step, and
every output is done within 466 ps of its launch and reset within 705 ps
of its window's end at slow. At 200 and 300 mV of droop the variable
output never comes within its window, which the arbiter reads as the
later edge. The starving device, pfet_01v8 48 by 1 um, has a sigma Vt of
0.85 mV (1.2 mV for the pair). Its headroom at slow is 0.196 V of Vds
against 0.122 V of Vdsat on the constant line at the sense trip, and
0.281 against 0.034 V on the variable line at 300 mV of droop. The sense
stage's trip has a sigma of 7.7 mV over 40 samples at tt (a static sweep
outside signoff), and over 30 samples at tt the lead between the lines
divided by the slope has a sigma of 1.7 to 2.3 mV per half-line pair,
against about 1.56 mV for the plan's 1.4 and 0.7 mV together.

The comparator bench (revision/benches/comparator.sp) drives the eight
pins through line-like drivers, loads SW and DUMP with the array's input
stage, steps a pattern of sets and clears at the shortest gap of 0.4 ns,
and stops the pins high and low. Three cuts were run. The first wrote the
latch through NAND gates timed by a separate enable; the second ended each
write pulse with the arbiter's own precharge and wrote a ratioed
inverter pair, which is faster but is not the specification's NAND latch;
the third merges the four set pulses and the four reset pulses before a
cross-coupled NAND latch whose inputs are gates only, with SW and DUMP as
copies of its set gate. The third cut stands. Its figures beside the
second's are below (comparator/C).

| Figure | Budget | tt | slow | fast |
|---|---|---|---|---|
| Constant edge to SW set (ps) | 250, 300, 200 | 322 (271) | 449 (392) | 262 (213) |
| Constant edge to SW clear (ps) | 250, 300, 200 | 372 (263) | 514 (362) | 301 (212) |
| Write pulse of one arbiter (ps) | under 400 | 204 (241) | 308 (364) | 159 (189) |
| Both latch inputs low together (ps) | 0 | 0 (0) | 289 (0) | 0 (0) |
| Latch outputs on one side, longest (ps) | a gate delay | 86 (51) | 129 (101) | 81 (34) |
| DUMP ahead of SW, least (ps) | above 0 | 8.2 (3.6) | 10.6 | 7.5 |
| Clock-loss clear after the last edge (ns) | about 3 | 2.65 (2.55) | 4.25 (3.85) | 2.08 (2.13) |
| Current with edges every 0.5 ns (uA) | | 326 (264) | 239 (228) | 400 (311) |

At the crossings the third cut sets SW in 262 to 449 ps and clears it in
301 to 514 ps. The flip skew's sigma over 12 samples at tt is 1.9 to
3.0 ps per arbiter over 11 samples, against 1.5 ps; in sample 9 arbiter
0N flipped beyond the pattern's 15 ps skew, which no later run has
confirmed. In the second cut the input pair and the regenerative nfets
set the skew about equally (0.1 ps per mV of threshold each). At rest
the second cut's 264 uA went to the losing side's recharge after each
write (130 uA), the reset decision inverter (56 uA), the enable's
recharge (55 uA) and the clock-loss refresh (25 uA); the third cut adds
the merged reset node, which switches on every decision.

### 11.3 The revision in the macro

With the clock's first cut, the lines' second and the comparator's third,
the code law solved again and the array unchanged, the macro benches give
the figures below on the schematic (BENCH/C on revision/revision.toml).
The first drawing's extracted figures of section 10.6 stand beside them
where a row judges the same quantity.

| Bench and figure | tt | slow | fast | First drawing, extracted |
|---|---|---|---|---|
| ringing, suppression (worst of eight phases) | 3.84 dB | 3.62 dB | 4.63 dB | 3.33, 1.25, 3.37 dB |
| ringing, 40 mV crossing to S3 at half current (worst phase) | 1.36 ns | 1.93 ns | 1.50 ns | |
| trim at 27 C (code) | 39.0 mV (21) | 40.0 mV (19) | 39.5 mV (23) | |
| codes, V_SW at codes 0 and 31, largest and smallest step | 17.9 and 77.1 mV, 6.7 and 0.4 mV | | | 19.2 and 90.5 mV, 10.5 and 0.4 mV |
| ramp, V_SW at codes 0 and 31 | 19.2 and 78.2 mV | 22.7 and 80.9 mV | 17.5 and 72.5 mV | |
| idle, quiescent current | 923 uA | | | 1157.4 uA |
| detector, first SW after a step 50 to 300 mV below VFILT | 1.24 to 1.44 ns, held | 1.38 to 1.82 ns, held | 1.02 to 1.08 ns, held | |
| startup, settling after power-up | 106.2 ns | 77.6 ns | 117.2 ns | 77.5, 54.1, 92.6 ns |
| startup, SW low after the clock stops low and high | 2.9 and 3.9 ns | 4.9 and 5.8 ns | 2.2 and 3.2 ns | |
| second_step, worst of four spacings | 4.04 dB | 3.00 dB | 5.27 dB | 3.31, -3.14, 4.64 dB |

The ramp figures were read with the second cut of the comparator; the
others with the third. On the schematic the revision meets 3 dB at every
corner, and at tt its code law meets every code row of the specification
(17.9 to 77.1 mV in 0.1 mV steps, every step positive and none above
6.7 mV), where the first drawing's extraction misses code_step. It draws
923 uA, more than twice the row, and it settles 6 and 17 ns too late
after power-up at tt and fast: the larger base resistor lengthens the
filter's time constant, which the start-up assist, timed for the first
drawing's filter, no longer covers. At slow the clock-loss clear takes
4.9 and 5.8 ns against 4 ns. At slow the ringing bench finds no release
latency in any phase, because the rail had not come back above the
40 mV level within the read; this was not examined further. The revision
is not drawn, so none of these figures counts for a row (section 11.1).

### 11.4 A second load step

The ringing bench with a second 30 mA step 15, 30, 45 and 60 ns after
the first (second_step/C, outside CI), each read over 80 ns after the
second step against the passive 200 pF under the same two steps, gives
the figures below. The first drawing was run extracted, on
signoff/andecap.toml, and the revision on its schematic.

| Spacing | First drawing, tt / slow / fast | Revision, tt / slow / fast |
|---|---|---|
| 15 ns | 4.82 / 3.85 / 6.29 dB | 6.51 / 4.28 / 6.02 dB |
| 30 ns | 4.17 / 0.20 / 5.85 dB | 5.06 / 3.79 / 6.18 dB |
| 45 ns | 3.31 / -3.14 / 4.72 dB | 4.35 / 3.00 / 5.65 dB |
| 60 ns | 3.45 / -1.58 / 4.64 dB | 4.04 / 3.88 / 5.27 dB |

The plan's estimate gave about 2.2 dB at tt and 1.2 dB at slow for a
second step 25 to 40 ns after the first. The first drawing's slow corner
is worse than the passive array from 45 ns, where the refill has left
the halves partly empty and the slow detector's late first decision
meets them. The revision, whose slow corner sets the link within 2 ns of
the 40 mV crossing, stays at 3 dB or better. No row covers this case.

### 11.5 Design failures met

42. A quarter delay ramped on a 2 by 2 um MIM at 20 uA fell only to
    0.71 V in its half-period, because the ramp node carried about 17 fF,
    and C90 never toggled. The ramps now run at 30 uA on an nfet gate,
    whose oxide moves less over the corners than a small MIM.
43. Equal timing gates on both ramps of the clock gave d of 0.61 ns on the
    rising and 0.68 ns on the falling CLK edge at tt. VBN sits about
    10 mV lower while the first ramp runs, because the starving sources
    couple into it, so that ramp drew 27 uA against 29 uA. The two gates
    now differ in length.
44. Plain buffers in place of C0's copies of the delayed path spread d
    from 0.60 to 0.72 ns over the corners. C0's path now repeats every
    stage with a full-strength device in place of each starving one.
45. The first cut of the lines took 511 ps to traverse at tt with h of
    5 mV and a supply time constant of 110 ps: the sense stage tripped
    near 1 V and the starving gates loaded VL with about 1 pF. An lvt
    sense nfet, wider select switches and a smaller local MIM fixed it.
46. The supply select's time constant reached 310 to 730 ps at slow,
    because its 0.42 um SELB inverter took nanoseconds to turn the
    FORCE switch on. It is now 2 by 1 um.
47. FORCE steps moved the constant line's traverse by up to 100 ps: the
    variable line's starving gates couple VL into the shared VBP, which
    recovers over tens of ns. The line bench now reads each lag against
    the constant line in the same window; the coupling itself remains
    and counts in trim.
48. The first cut's lines drew 226 to 369 uA each, because every starving
    device conducted all the time into its reset device or its bypass.
    The second cut shares one starving device between the two half-lines
    of a pair, steered by cascodes that switch just after each trip, so
    its current always charges a ramp.
49. Cascodes steered by the clocks, with the reset on the clock, gave a
    traverse of 484 ps and h of 19 to 22 mV at tt: the retiring half's
    reset drained the starving drain while its cascode was still on, and
    each steering edge lifted the drain by 50 mV. The steering gates now
    follow the trips.
50. Keepers holding each tripped ramp at VL fought its reset, which took
    858 ps, and cost 5 to 8 uA each. They were removed, and the
    hysteresis current now comes from the pair's starving drain, so it
    never discharges a tripped ramp (design review, R5.4).
51. With a 0.15 um cascode the starving drain rose 0.1 to 0.14 V during
    each ramp and its 25 fF took part of the ramp current. The cascode is
    0.25 um long and the sense stage trips lower.
52. The first comparator cut fed the regenerative nodes straight into
    five-input NAND gates and set SW in 480 ps and cleared it in 640 ps
    at tt, because a sky130 pfet conducts only once the slowly falling
    node is below about 0.7 V. Decision inverters came in between.
53. At slow an enable node charged through a minimum pfet reached 0.64 V
    in 1 ns, and the arbiters never evaluated. The enable was rebuilt,
    and from the second cut the decision itself ends the write pulse.
54. The first comparator cut drew 427 uA at rest, mostly in the enable's
    buffers, the losing sides' recharge and the write gates. The second
    cut ends each write with the arbiter's own precharge (264 uA).
55. An nfet source follower writing SW high stalled below the supply at
    1.62 V (394 to 425 ps at slow) and was replaced by a pfet write.
56. Capacitor lines whose node name ran into the value were ignored by
    ngspice without an error, which made intermediate comparator figures
    about 20 ps and 25 uA too good. They were found and fixed before any
    recorded run.
57. Without a release assist the merged set input of the NAND latch stayed
    low for about 400 ps at tt (four pfets in series against about
    30 fF), so a reset at the shortest gap met a held set. A 3 um pfet
    gated by STATE_N now pulls it back once the latch has flipped.
58. With the lines' current 40 % lower after their second cut, code 31
    read only 58 mV at tt. The base was lengthened from 1.81 to 2.5 um
    and the units from 0.48 to 1.06 um, which gave 70.7 mV, less than
    the base's length suggests because its contacts do not scale; 2.9 um
    and 1.09 um give 77.1 mV at code 31 and 17.9 mV at code 0.

## 12 Code law on the schematic

### 12.1 The fault

The specification judges the code law on the schematic at typical, and
schematics are simulated with estimated wire loads. Since the detector
was drawn, its schematic carried no wire loads (LVS refuses the ideal
capacitors that stood for them, section 8.3, item 31), while the filter
law was solved for the extracted constant line, whose supply current
mostly charges drawn wiring. The codes bench read the law on the
extraction only. codes_schematic, the same bench with the argument
`schematic`, reads the law from the detector's schematic in place of the
extraction, and four rows in signoff/andecap.toml (code_monotonic,
code_span_low, code_span_high and code_step, each with the suffix
_schematic) judge it at tt.

On the schematic as it shipped, with the wire loads left out (the work
tree of aa28d4c with the bench's `schematic` argument added and a
wire-load table of one row of 0 fF, `signoff sim signoff/andecap.toml
codes_schematic --corner tt`), code 0 read 6.4 mV and code 31 46.8 mV,
with steps of 0.2 to 6.5 mV, and V_SW stood 1.9 to 2.7 mV below the
filter drop.

### 12.2 Estimated wire loads

cells/andecap_detector.wires holds each net's wiring from the C-only
extraction of the drawn detector: every extracted capacitor on a net
summed, whatever its other end, and taken to VSS, so a coupling
capacitor counts in full on both of its nets. layout/wires.tcl writes it
(`make wires`) and names each flat net by its place in the schematic
(xcomp_set_a_n is xcomp.set_a_n); a name that is no net of the schematic
stops it. The table is outside the files that LVS reads. Wherever a deck
simulates the detector's schematic, macro.tcl writes the detector's
wiring with one capacitor for each row into the run folder, and ngspice
joins a capacitor on xlcon.pr inside the detector to that node of the
line. The block benches (line, doubler, comparator) and the plain decks
(idle, startup) do not take the table; they stay as listed under
block_benches_wiring.

### 12.3 Attempts

| Attempt | Change | Schematic, code 0 / 31 | Extracted, code 0 / 31 | Run |
|---|---|---|---|---|
| 1 | wire loads, law as it was (base 1.81 um, units 0.48 um) | 21.3 mV / not read | 19.2 / 90.5 mV | codes_schematic/tt on the work tree of aa28d4c with the wire loads added, stopped after code 19; extracted figures from `bash .ci/run` at 5cf9ed4 |
| 2 | law solved again (base 1.41 um, units 0.38 um) | 18.6 / 82.3 mV | 16.4 / 80.0 mV | signoff run of both configurations on the work tree of 8b1360d |

In attempt 1 the filter drop at code 0 was 15.4 mV on the schematic. On
the extraction code 0 read 19.2 mV with V_SW 3.5 to 4.2 mV above the
drop (section 9.4), a drop of 15.0 to 15.7 mV, so the wire loads bring
the constant line's current within a few per cent of the extraction's;
but V_SW stood 5.7 to 5.9 mV above the drop (codes 0 to 19), and code 0
missed code_span_low. The table takes coupling to
VSS, while the extraction keeps it between the line outputs and the
comparator's nodes; which coupling moves the offset was not analysed.

The law was then solved for both views at tt: code 0 under 20 mV on the
schematic and code 31 over 75 mV on the extraction, each with a margin
of about 1.5 to 4 mV. That needs code 0's conductance about 1.22 times and
code 31's about 1.15 times what they were. DC runs of the filter alone
at tt with 20 mV across the bank (outside signoff) gave 337.0 and
57.2 uA at codes 0 and 31 before, and 410.2 and 65.8 uA with the base
1.41 um and the units 0.38 um long; the base's contacts keep its
resistance from scaling with length. The hysteresis segment was left as
it was: the trim lands at about the same total conductance whatever the
law's shape, so the hysteresis at the trimmed code should stay; the model
bench of the run below read h of 4.0, 4.5 and 16.0 mV at tt, slow and
fast, against 4.5, 4.5 and 17.0 mV before (datasheet, section 7).

In the signoff run of both configurations on the work tree of 8b1360d
(make signoff on all eight cores, not CI) the detector passed DRC and
LVS, and the schematic read 18.6 to 82.3 mV with steps of 0.3 to
10.1 mV and V_SW 5.6 to 6.0 mV above the drop; the extraction read 16.4
to 80.0 mV with steps of 0.4 to 9.9 mV and V_SW 3.4 to 4.0 mV above it.
code_span_low, code_span_high and code_monotonic hold in both views;
code_step is missed in both (9.9 and 10.1 mV against 8 mV). With code 0
at 20 mV or below and code 31 at 75 mV or above a parallel bank's top
step is at least about 6 mV, and one law serves two views whose offsets
differ by about 2 mV, so the margin left for code_step is small.

### 12.4 Other rows after the law

Every row met before is still met in that run: suppression_typical
3.32 dB; loop_settles 0; held_over_temperature 36.0 and 44.0 mV; ripple
0 toggles; startup 77.5, 53.4 and 92.7 ns; the fault link_replica_wide
is caught (0.46 dB), and timer_to_vdd (81.6, 83.3 and 92.1 ns) and
link_half_width (3.31 dB) are still not. The suppression at slow is
1.25 dB (3.32 and 3.37 dB at tt and fast), the quiescent current
1159.2 uA, the model's agreement 0.71, 1.35 and 0.19 dB, as before
within a few hundredths. The trim lands 16 of 18 samples within 35 to
45 mV; tt sample 5 and fast sample 5 end at code 0 reading 53.5 and
62.0 mV. The offset bench gave no value for sample 12, whose SW is high
with FORCE at VDD at code 16 (V_SW below 0 mV); the other 19 read 2.5 to
63.0 mV (sigma 15.6 mV, computed from the printed values). The law
lowered V_SW at code 16 without mismatch from 31.0 to 26.5 mV, but the
samples' spread changed as well (4.5 to 52.0 mV before). The extraction
of the new layout lists the same 243 devices in another order from its
seventh device on, and each run draws the devices' mismatch in the
netlist's order, so these are other samples, not the earlier ones moved
by the law; tt sample 5, which now ends at code 0, is one of them.

### 12.5 Design failures met

59. After the detector was drawn its schematic ran with no wire loads,
    while the law was solved for the extraction's current, so the
    schematic's code law read 6.4 to 46.8 mV. The benches now add
    estimated wire loads from the extraction wherever the detector is
    simulated from its schematic.
60. With those loads and the law as it was, code 0 read 21.3 mV on the
    schematic, because V_SW stands about 2 mV further above the filter
    drop there than on the extraction. The law was solved for both views
    (base 1.41 um, units 0.38 um).

## 13 Suppression at low supply and high temperature

### 13.1 The fault

"At every corner" takes in each crossing of the supply and temperature
ranges, while the sign-off corners pair 1.62 V with -40 C only. The
ringing bench was run once at each crossing of 1.62 and 1.98 V with -40
and 105 C, with tt, ss (R and C high) and ff (R and C low) transistors,
each die trimmed at 27 C on its own supply (`signoff sim
signoff/andecap.toml ringing --corner C --at vdd=V --at temp=T` on a clone
of db798a1, six at once, outside CI; `make ring-crossings` now runs the
same commands). Worst of eight phases, in dB, with the trimmed
code:

| Process | 1.62 V, -40 C | 1.62 V, 105 C | 1.98 V, -40 C | 1.98 V, 105 C |
|---|---|---|---|---|
| tt | 3.05 (code 24) | 2.17 (24) | 3.94 (22) | 3.27 (22) |
| ss | 1.25 (25) | -0.14 (25) | 3.64 (22) | 3.12 (22) |
| ff | 3.73 (26) | 3.26 (26) | 3.98 (21) | 3.37 (21) |

ss at 1.62 V and -40 C is the slow corner and ff at 1.98 V and 105 C the
fast corner, both already judged. The two other misses, tt and ss at
1.62 V and 105 C, are judged by the row suppression_low_hot in
signoff/andecap.toml (corners tt and slow, at 1.62 V and 105 C). In their
worst phases SW first rose 4.23 ns (tt) and 4.71 ns (ss) after the step,
against 2.57 and 3.02 ns in their best phases.

### 13.2 Cause

The doubler's CLKD gives each half-line a window: the rising halves
work while CLKD is high and the falling halves while it is low, and a
ramp that has not finished when its window closes is reset. The two high
phases of each clock period are unequal, because the window that CLK's
rising edge opens ends on DLB, one inverter after DLT, which ends the
other; the two low phases are unequal as well. Read at rest, in ps, with CLKD and
the line outputs timed at 0.8 V (ad hoc decks outside the project: the
tt run's phase-3 deck at 1.62 V and 105 C, code 24, run for 8 ns before
its step with each crossing's models, supply and temperature; the ss row
from the ss run's phase-5 deck, code 25):

| Crossing | CLKD high | CLKD low | Rising half, constant line | Falling half, constant line |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 371, 486 | 491, 652 | 451 | 337 to 343 |
| tt, 1.62 V, 105 C | 406, 527 | 424, 643 | 531 to 537 | 409 to 420 |
| tt, 1.62 V, -40 C | 398, 566 | 437, 599 | 660 | 499 to 511 |
| ss, 1.62 V, 105 C | 600, 627 | 218, 554 | 625 | 471 |

The rising half passes the clock inverter that makes INB (123 ps of its
delay at tt, 1.62 V and 105 C; the ramp to VL/2 took 91 ps, the sense
inverter 184 ps and the output inverter 136 ps), so it is the slower half
but works in the shorter phases. Even at tt, 1.8 V and 27 C it does not
finish inside the shorter high phase (451 against 371 ps), and at 1.62 V
and 105 C it finishes only just inside the longer one.

In the worst phase at tt, 1.62 V and 105 C (phase 3, its deck run again
saving every edge), the first constant and variable edges after the
rail fell 42 mV below VFILT came 9 ps apart and set nothing; the falling
half's next constant edge came 7 ps after its window had closed (lead
40 ps) and set nothing; a lead of 51 ps came 129 ps after the window had
closed and set nothing; SW rose from the next pair, 4.23 ns after the
step. On these decks an arbiter took about 370 to 470 ps from its
constant edge to resolve a lead of 20 to 70 ps, and its tail closes as
its constant pin falls.

At ss, 1.62 V and 105 C the doubler's delay is long (its poly resistors
at their high corner), so one low phase is 218 ps at rest. In the worst
phase (phase 5) the rail's droop slows the doubler further and that low
phase vanishes: CLKD stayed high from 1.37 to 2.89 ns and from 3.40 to
4.92 ns after the step, so the rising halves decide once in 2 ns and the
falling halves' windows never open; SW rose 4.71 ns after the step.

### 13.3 Attempts

Attempts 1 and 2 and the variants between them were run on edited copies
of the extraction of db798a1: each phase deck of the ringing runs above
was run again for 80 ns after the step on the edited netlist, at the code
that the bench had trimmed for the unedited detector (24 at tt and 25 at
ss), and the suppression computed from the same passive ring. On the
unedited netlist these decks give the bench's own 2.17 dB at tt. Attempt
3 was drawn, extracted and run by the ringing bench with its own trim.

| Attempt | Change | tt, 1.62 V, 105 C | ss, 1.62 V, 105 C | Other corners | Run |
|---|---|---|---|---|---|
| 1 | INB inverter 6/3 um (was 3/1.5), sense NMOS 1.68 um (was 0.84) in both lines | 2.54 dB | not run | | edited extraction, eight phases at tt |
| 2 | as 1, and DLB inverter 3.36/1.68 um (was 1.68/0.84), CKB's transmission gate twice or four times as wide | 2.86 and 2.82 dB | -0.28 and 0.06 dB | | edited extraction |
| 3 | as 1, DLB inverter 6.72/3.36 um, line output NMOS 1.2 um (was 2) | 2.98 dB | 1.76 dB, SW never rose | 3.59 dB at tt, 3.35 dB at fast, 1.56 dB at slow (SW never rose) | drawn (DRC and LVS clean, 80531 um2), signoff sim ringing at each corner with --at on a copy of the work tree |

Between attempts 2 and 3 the edited extraction showed: line output NMOS
at 0.84 um 3.05 dB at tt and 0.77 dB at ss, at 0.5 um -0.94 dB at tt; at
1.2 um with the DLB inverter at 6.72/3.36 um 3.12 dB at tt and 0.68 dB
at ss; the same without the sense NMOS change 2.55 dB at tt. A wider
sense NMOS trips on the slow ramp earlier (about 40 ps a half-line) but
shortens the part of the delay that the supply sets: the lead of the
variable line at rest fell from 25 to 17 ps at fast and from 45 to 36 ps
at tt. A weaker output NMOS keeps each pin high longer after its window
closes, which leaves an arbiter time to resolve a small lead.

Attempt 3 met the row at neither crossing and lost the slow corner
altogether: there CLKD's low phase stopped at 0.45 V, so the rising
halves were never reset and the falling halves never ramped. The doubled
INB inverters add 4.5 um of gate to CLKD in each line and the larger DLB
inverter moves the doubler's windows; which of the two stopped CLKD was
not run apart. Sizing moves the windows and the half-lines
together by tens of ps, where tt at 1.62 V and 105 C needs the rising
half about 120 ps inside a window that is shortest at tt and the falling
half inside a low phase that is shortest at ss; and the doubler's delay
spreads more over process than the lines' (its poly RC). The circuit of
record is the one before these attempts, and the row stays in
signoff/pending with 2.17 dB (tt) and -0.14 dB (ss); the best figure
reached is 2.98 dB at tt (attempt 3). The two-pair revision on CLK with
a starved quarter delay (section 11) removes the doubler; on its schematic
its ringing at the crossings has not been run.

### 13.4 Design failures met

61. The latency budget and the ringing bench were weighed at the three
    sign-off corners only, which pair low supply with -40 C; at 1.62 V
    and 105 C the half-lines take as long as their CLKD windows and the
    row is missed at tt and ss. The row suppression_low_hot now judges
    those crossings.
62. The doubler gives the rising half-lines, which also pass the INB
    inverter, the shorter phases of CLKD, so even at tt, 1.8 V and 27 C
    the rising half does not finish inside one of its two windows.
    Sizing did not mend it (section 13.3).
63. With the INB inverters doubled and the DLB inverter four times as
    wide (attempt 3), CLKD's low phase at slow stopped at 0.45 V and SW
    never rose. The change was not kept.
