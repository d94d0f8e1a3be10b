# Andecap design notes

These notes keep the block bench results of the latency revision, the
ringing runs, the threshold reads and each design failure met, with its
cause and fix. Every figure comes from the schematic and names its run.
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

RINGING_TEXT

## 4 Threshold, trim and code law

THRESHOLD_TEXT

## 5 Mismatch, power and start-up

MISMATCH_TEXT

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
14. After a 20 ns power-up ramp SW stays high for 125 to 144 ns. VBP is
    dragged up with VFILT while the filter charges, so the lines do not
    run until VFILT has nearly settled, and the hold latches start in any
    state. This is not fixed, and row startup stands pending.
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

SIMCOST_TEXT
