# Andecap datasheet

## 1 Description

Andecap is a switched decoupling-capacitor hard macro for the 1.8 V core
rail of a SKY130 motor-control microcontroller. It holds 200 pF of
cap_mim_m3_1 capacitance in two 100 pF halves, which sit in parallel
across VDD at rest. When the rail droops by V_SW below its own low-passed
level, the halves are linked in series and return charge to the rail. Once
the rail has recovered they go back to parallel and take that charge back
slowly. The ringing of the rail after a load step is damped in this way,
and the main figure is its peak-to-peak against that of the same 200 pF
wired passively.

The droop is detected digitally, with no amplifier. Two matched delay
lines of current-starved stages are launched on every edge of a doubled
clock (CLKD), made from CLK and a copy of it delayed by a quarter period.
The constant line is supplied from VFILT, the rail after an RC low-pass of
a trimmable resistor bank and 40 pF, and the variable line from the raw
rail. At rest the variable line is faster. A split-tail StrongARM latch
for each CLKD edge races the two line edges and writes one set-reset
state, and SW is asserted once the variable line is no longer the faster.
This happens when the droop reaches V_SW, the constant line's supply
current times the filter resistance R(code). A filter segment switched by
SW and a load in the comparator give the threshold its hysteresis. On the
drawn detector the latches of the two CLKD edges decide at different
droops, so over a band of droop above V_SW, SW and the dump toggle at the
clock rate; the hysteresis does not cover that band. DUMP,
an early copy of the state, starts opening the parallel switches S1 and
S2. The series link S3 is metered from a bias current (IBA), so one
decision moves only part of the array's charge, and the return to parallel
is a metered refill. V_SW is trimmed on each die to 40 mV through the
5-bit code CODE[4:0], which the SoC holds. The macro holds no logic.

All blocks are transistor-level SPICE schematics. The detector is drawn in
Magic from the PDK's device generators and is simulated from its
extraction in the macro testbenches; the code law is also read on its
schematic with estimated wire loads taken from that extraction. The array is still a schematic with
estimated wire loads. On the extracted detector the macro does not yet
meet the suppression row at the slow corner, nor at 1.62 V and 105 C
with typical or slow transistors, nor the trim, code step,
offset and quiescent rows (section 5). A real-number model of the
detector and array takes its parameters from block runs at each corner
and agrees with the transistors within 1 dB at tt and fast, but not at
slow (section 7).

## 2 Block diagram

CLK launches both lines through the doubler. IBIAS sets the lines' bias
and the array's bias IBA, and CODE[4:0] sets the filter resistance. Each
decision of the comparator writes the one set-reset state, and DUMP starts
the array's dump.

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

The cells of the macro are listed below. andecap_detector and andecap
contain wiring only.

| Cell               | Contents |
| ------------------ | -------- |
| andecap_filter     | poly base and PMOS bank R(code), hysteresis segment, 40 pF, bias mirror and replica, IBA, start-up assist |
| andecap_doubler    | quarter-period RC delay, static XNOR gate and driver for both lines |
| andecap_delay_line | supply select, one starved half-line for each CLKD edge, buffers on the line's own supply |
| andecap_comparator | two split-tail latches, one set-reset state, clock-loss clear, hysteresis load, SW, SWB and DUMP |
| andecap_array      | MIM halves, S1, S2, series link S3 metered from IBA, metered refill, early dump drive |
| andecap_detector   | filter, doubler, both lines and comparator (drawn) |
| andecap            | detector and array |

## 3 Pins

The pins of the macro are listed below.

| Pin            | Direction | Use |
| -------------- | --------- | --- |
| VDD            | supply    | protected 1.8 V core rail |
| VSS            | supply    | ground |
| CLK            | input     | 500 MHz clock |
| IBIAS          | input     | 10 uA bias current, sunk by the macro |
| CODE4 to CODE0 | input     | static trim code, V_SW rises with code |
| TEST           | input     | 1 feeds the variable line from FORCE (trim), 0 in operation |
| FORCE          | input     | variable line supply in test mode |
| SW             | output    | 1 while the series link is driven; on the drawn detector the latches of the two CLKD edges decide at different droops, so over a band of droop above V_SW, SW and the dump toggle at the clock rate, which the hysteresis does not cover |

## 4 Operating conditions

The macro is specified over the conditions below.

| Parameter            | Value |
| -------------------- | ----- |
| Supply VDD           | 1.62 to 1.98 V (1.8 V nominal) |
| Temperature          | -40 to 105 C |
| CLK                  | 500 MHz, 45 to 55 % duty, 100 ps edges, driven through 200 ohm in the testbenches (50 % duty) |
| IBIAS                | 10 uA |
| CODE4 to CODE0, TEST | static, driven through 1 kohm in the testbenches |
| FORCE                | from a 10 ohm tester source in test mode, held at VDD otherwise |
| Trim temperature     | 27 C |

The macro testbenches feed the rail through the supply network below. With
the passive 200 pF in place the tank resonates near 65 MHz.

| Element                     | Value |
| --------------------------- | ----- |
| Package                     | 10 nH in series with 0.82 ohm (Q of 5 at 65 MHz) |
| Other on-chip capacitance   | 400 pF |
| Load step                   | 30 mA increase of the load current, with a 1 ns edge |
| Passive reference           | 200 pF in place of the macro |
| Ripple for the immunity row | 15 mV peak at the rail, 65 MHz |

Each row is judged at the corners below, and mismatch samples use fixed
seeds.

| Corner | Process | VDD    | Temperature | Resistors and capacitors |
| ------ | ------- | ------ | ----------- | ------------------------ |
| tt     | tt      | 1.8 V  | 27 C        | typical |
| slow   | ss      | 1.62 V | -40 C       | high |
| fast   | ff      | 1.98 V | 105 C       | low |

## 5 Electrical characteristics

Unless a figure names another run, it comes from the signoff run of both
configurations on the work tree of 8b1360d (`make signoff` on all eight
cores, called the 8b1360d run below), with the detector extracted and the
array on its schematic; the rows whose names end in _schematic read the
detector's schematic with its estimated wire loads (section 5.3). The
limits are the specification's. Older figures of the latency revision's schematic,
with estimated wire loads, come from `bash .ci/run` at 95f9c5c and are
given where the present circuit has no schematic figure. They belong to a
circuit whose stages have since been resized, so they do not describe the
present macro.

### 5.1 Ringing suppression

The ringing testbench trims the macro at 27 C, rings the passive 200 pF,
and then steps the load at eight phases over one 2 ns clock period. The
worst phase is the row's figure. The row is for a load step up. After a
load release the first overshoot is not damped, and the row does not
hold. The results are listed below.

| Row                 | Limit                                          | tt      | slow    | fast    | Met |
| ------------------- | ---------------------------------------------- | ------- | ------- | ------- | --- |
| suppression_typical | at least 3 dB                                  | 3.32 dB |         |         | yes |
| suppression         | at least 3 dB                                  | 3.32 dB | 1.25 dB | 3.37 dB | no, at slow |
| loop_settles        | 0 SW toggles from 300 to 400 ns after the step | 0       | 0       | 0       | yes |
| suppression_stretch | at least 6 dB (stretch)                        | 3.32 dB | 1.25 dB | 3.37 dB | no, gates nothing |
| suppression_low_hot | at least 3 dB at 1.62 V and 105 C              | 2.17 dB | -0.14 dB |        | no, at tt and slow |

The suppression row is not met at slow, where the worst phase gives
1.25 dB against 3 dB. At slow the falling half-lines do not finish inside
their CLKD window, so one latch decides once a nanosecond (design notes,
sections 8.7 to 8.9). On the schematic of the latency revision the same
row gave 4.62, 3.74 and 4.11 dB.

Nor is it met at 1.62 V and 105 C with typical or slow transistors
(suppression_low_hot; its figures are from the ringing bench on db798a1,
`signoff sim signoff/andecap.toml ringing --corner C --at vdd=1.62 --at
temp=105`, not from the 8b1360d run). There the half-lines take about as
long as their CLKD windows, so decisions are lost, and with slow
transistors the rail's droop stops CLKD doubling; SW first rose 4.23 ns
(tt) and 4.71 ns (slow) after the step in the worst phases. The same
bench at every crossing of 1.62 and 1.98 V with -40 and 105 C at tt, ss
and ff met the row at every other crossing apart from the slow corner,
with 3.05 to 3.98 dB (design notes, section 13).

The phases at slow are listed below, from the ringing bench in the
8b1360d run (extracted detector, schematic array). The trim landed at
code 25, 40.0 mV, and the passive ring gave 173.09 mV peak-to-peak.

| Phase | Peak-to-peak | Suppression | First SW after the step | Latency to the link |
| ----- | ------------ | ----------- | ----------------------- | ------------------- |
| 0     | 145.52 mV    | 1.51 dB     | 20.14 ns                | 1.38 ns |
| 1     | 149.85 mV    | 1.25 dB     | 3.82 ns                 | 3.01 ns |
| 2     | 148.61 mV    | 1.32 dB     | 3.60 ns                 | 2.79 ns |
| 3     | 140.13 mV    | 1.83 dB     | 3.36 ns                 | 2.55 ns |
| 4     | 130.16 mV    | 2.48 dB     | 3.12 ns                 | 2.30 ns |
| 5     | 118.83 mV    | 3.27 dB     | 2.86 ns                 | 2.04 ns |
| 6     | 110.63 mV    | 3.89 dB     | 2.60 ns                 | 1.78 ns |
| 7     | 148.39 mV    | 1.34 dB     | 20.33 ns                | 1.50 ns |

In phases 0 and 7 SW first rose about 20 ns after the step, past the first
trough. Latency runs from the rail's 40 mV crossing to the series link
carrying half its first peak.

![Rail voltage VDD after the load step at slow, passive 200 pF and the active macro at its worst phase](ring.png)

doc/plots.py generated this plot from the ringing bench's run folders at
slow in the 8b1360d run (extracted detector, schematic array).

### 5.2 Threshold after trim

The trim procedure of section 6 sets the code at 27 C. The rows on the
trimmed threshold are listed below. trim_landing runs six mismatch samples
at each corner.

| Row                          | Limit                               | tt                                 | slow                                 | fast                                 | Met |
| ---------------------------- | ----------------------------------- | ---------------------------------- | ------------------------------------ | ------------------------------------ | --- |
| trim_landing                 | 35 to 45 mV                         | 5 of 6, sample 5 at 53.5 mV (code 0) | 6 of 6 samples within the limit    | 5 of 6, sample 5 at 62.0 mV (code 0) | no |
| held_over_temperature        | 28 to 52 mV with the 27 C code held | 36.0 mV at -40 C, 44.0 mV at 105 C   |                                    |                                      | yes |
| trim_landing, detector alone | 35 to 45 mV                         | 40.5 mV                              | 40.0 mV                            | 39.5 mV                              | yes |

The trim_landing row is not met. The 16 samples within the limit land at
37.5 to 45.0 mV; slow samples 2 and 3 land at 40.5 and 45.0 mV on code 0.
The untrimmed offset spreads V_SW at code 16 over 60 mV across the
samples (section 5.4), so a sample with a large positive offset leaves no
code low enough. At slow the code steps near 40 mV reach several mV, so a
sample can also land up to 2.5 mV from 40 mV (design notes, section 9.4).
The detector alone is trimmed with SW loaded by the array's input stage,
in the sign-off configuration of the drawn detector, which passes. On the
schematic of the latency revision the 18 samples landed at 38.0 to
43.0 mV, and the held code read 35.5 and 44.5 mV.

The stretch row untrimmed_mid (untrimmed V_SW at mid code within 25 to
55 mV at every corner) reads 26.5, 22.5 and 34.0 mV at tt, slow and fast,
missed at slow; it gates nothing.

### 5.3 Code law

The code law is read at tt, each code in 0.1 mV steps, in two views: on
the detector's schematic with estimated wire loads, as the specification
judges it (rows ending in _schematic), and on the extracted detector (the
specification's rows as the sign-off configuration reads them). The
estimated wire loads are each net's wiring from the extraction of the
drawn detector, summed and taken to VSS (cells/andecap_detector.wires,
generated by layout/wires.tcl). The rows are listed below.

| Row            | Limit                       | Schematic | Extracted | Met |
| -------------- | --------------------------- | --------- | --------- | --- |
| code_span_low  | at most 20 mV at code 0     | 18.6 mV   | 16.4 mV   | yes |
| code_span_high | at least 75 mV at code 31   | 82.3 mV   | 80.0 mV   | yes |
| code_monotonic | smallest step at least 0 mV | 0.3 mV    | 0.4 mV    | yes |
| code_step      | largest step at most 8 mV   | 10.1 mV   | 9.9 mV    | no |

The code_step row is not met in either view; the top step, from code 30
to code 31, is 10.1 mV on the schematic and 9.9 mV on the extraction. With
code 0 at 20 mV or below and code 31 at 75 mV or above, the hyperbolic law
of a parallel bank has a top step of at least about 6 mV. V_SW stands 5.6
to 6.0 mV above the filter drop VDD - VFILT on the schematic and 3.4 to
4.0 mV on the extraction, and one law must keep code 0 under 20 mV on the
former and code 31 over 75 mV on the latter (design notes, section 12).
On the extraction 40 mV falls between code 23 (37.8 mV) and code 24
(40.4 mV).

![V_SW against code at tt on the schematic with estimated wire loads, with the limits of the code law](codes.png)

doc/plots.py generated this plot from the printed lines of the
codes_schematic bench in the 8b1360d run (schematic detector with
estimated wire loads, schematic array).

### 5.4 Offset

The untrimmed offset between the lines is read as V_SW at code 16 over 20
mismatch samples at tt. The row is listed below.

| Row          | Limit              | tt       | Met |
| ------------ | ------------------ | -------- | --- |
| offset_sigma | sigma at most 4 mV | no value | no |

The offset_sigma row is not met, and gives no value. In sample 12 SW is
high with FORCE at VDD at code 16, so its V_SW lies below 0 mV; the other
19 samples spread from 2.5 to 63.0 mV, a sigma of 15.6 mV computed from
their printed values. The sense inverters' trip mismatch over a shallow
starved ramp enters V_SW nearly one to one (design notes, section 5). The
row is read on the extracted detector, though the specification judges it
on the schematic. The schematic of the latency revision gave 16.2 mV.

### 5.5 Power, start-up and ripple immunity

The remaining rows are listed below. Quiescent current is the supply
current at tt, 1.8 V and 27 C at code 16 with the clock running, IBIAS
included, averaged over 100 clock periods. Start-up is the time from VDD
reaching 1.62 V in a 20 ns power-up ramp until SW is low and VFILT within
5 mV of its final level, and SW must also stay low through a 200 ns clock
stop. The start-up figures hold with IBIAS rising with VDD over the
power-up ramp (0.5 pF on the pin). With IBIAS already flowing when the
rail rises, start-up at slow does not meet this row.

| Row             | Limit                                   | tt        | slow     | fast     | Met |
| --------------- | --------------------------------------- | --------- | -------- | -------- | --- |
| quiescent       | at most 400 uA                          | 1159.2 uA |          |          | no |
| startup         | at most 100 ns                          | 77.5 ns   | 53.4 ns  | 92.7 ns  | yes |
| ripple_immunity | 0 SW toggles under 15 mV peak at 65 MHz | 0         | 0        | 0        | yes |
| model_agreement | within 1 dB of the transistors          | 0.71 dB   | 1.35 dB  | 0.19 dB  | no, at slow |

The quiescent row is not met, with 1159.2 uA against 400 uA. The 30 nets
that switch with the clock carry 0.63 pF of wiring. Even 2 fF on each of
them would cost about 100 uA (design notes, section 8.3, item 30). The
schematic of the latency revision drew 391 uA. The model_agreement row is
not met at slow, where the model is 1.35 dB from the transistors
(section 7).

## 6 Trim procedure

V_SW is trimmed in test mode at 27 C, as a tester would do it. With TEST
at 1 the variable line is supplied from FORCE, which is stepped below VDD
while SW is read. The code is searched toward 40 mV, and the result is
driven on CODE4 to CODE0 and held by the SoC.

After each code change FORCE is held at VDD while VFILT settles from the
level that the previous code left. SW must read low at the end of that
hold. FORCE is then stepped down in 0.5 mV steps, and SW is read over each
step as a sticky capture. V_SW is the first step at which SW was captured
high, and the sweep ends there, because a dump in test mode moves the rail
and only the first assertion counts. The timing of a sweep is listed
below.

| Quantity                   | Value |
| -------------------------- | ----- |
| FORCE step                 | 0.5 mV, held two clock periods (4 ns), 0.1 ns edges |
| First step                 | reached by a 2.1 ns ramp from VDD and held 2 ns longer |
| SW read window             | from each step's edge to 0.2 ns before the step ends |
| Hold at VDD after a change | 1.5 times the new code's filter time constant times ln(dV / 0.1 mV), at least 30 ns, rounded up to whole clock periods |
| Change dV                  | the law's change from the level the last code left, plus 1 mV, or 10 mV from an unknown level |

The code is found by a 5-bit successive approximation from the top bit.
Each trial code is read by one sweep over 37 to 43 mV, which gives either
V_SW or a bound below 37 mV or above 43 mV, and that is enough to tell
above from below 40 mV. A trial at or below 40 mV keeps its bit. The
search then chooses the nearer of the last code and the next one up, and
the chosen code is read in full. A code whose reading is needed outside
the window is read in full, in 40 steps from 10 mV short of its predicted
V_SW. A full read whose first step finds SW set restarts 10 mV nearer VDD,
and one that ends with SW still low continues from its last step, up to
four times. A code with SW already high at VDD reads 0 mV, so the search
moves up the codes. A reading that breaks the monotonic law is listed and
does not stop the search. A testbench that needs the trimmed macro runs
this procedure itself and starts its decks from the trimmed code's running
level.

## 7 Model

model/andecap.sv is a real-number SystemVerilog model of the detector and
the array on the bench's supply network, simulated in Icarus Verilog with
a fixed step of 1 ps. The detector is modelled as V_SW at the code, its
hysteresis, the filter's time constant and a table of delays from the
droop's crossing of each threshold to DUMP at eight phases of the clock
period, which holds the decision grid and the latency together. The array
is modelled as the metered link current down to a knee of 0.3 V of
headroom, the actuation delays of S3, and each half's refill current, with
the halves off the rail while they are linked or refilling. The decision
state and the switch sequence are synthesisable modules, and the rest is
real arithmetic.

Every parameter comes from block runs that the model bench makes at the
same corner on the extracted detector and the schematic array, after the
trim at 27 C. V_SW at another code is the running drop I_CDL·R(code) from
DC runs of the filter, scaled from the trimmed code, plus the offset
measured there. The parameters at each corner are listed below, from the
model bench in the 8b1360d run.

| Parameter | tt | slow | fast |
|---|---|---|---|
| V_SW at the trimmed code, at the corner's temperature | 40.5 mV | 30.5 mV | 41.5 mV |
| Hysteresis h | 4.0 mV | 4.5 mV | 16.0 mV |
| Filter time constant | 5.57 ns | 8.01 ns | 3.55 ns |
| Delay from V_SW crossed to DUMP, over the period | 1.30 to 1.88 ns | 1.61 to 2.97 ns, none at two of eight phases | 1.15 to 1.98 ns |
| Delay from V_SW less h crossed to DUMP cleared | 0.67 to 1.64 ns | 2.31 to 4.11 ns | 0.01 to 1.37 ns |
| S3 link current at the start of a dump | 28.1 mA | 28.3 mA | 27.5 mA |
| DUMP to S3 at half current, set and clear | 0.25, 0.23 ns | 0.34, 0.30 ns | 0.20, 0.20 ns |
| Refill current, B1 sink and T2 source | 2.05, 1.79 mA | 1.99, 1.50 mA | 2.04, 1.97 mA |
| Half capacitance, from the refill slope | 104.7 pF | 117.1 pF | 93.4 pF |

The model is compared with the transistor ring of the same corner at the
transistors' worst phase. The agreement is listed below (same runs).

| Corner | Transistors | Model | Error | Limit | Met |
|---|---|---|---|---|---|
| tt | 3.35 dB | 2.64 dB | 0.71 dB | at most 1 dB | yes |
| slow | 1.25 dB | -0.10 dB | 1.35 dB | at most 1 dB | no |
| fast | 3.37 dB | 3.56 dB | 0.19 dB | at most 1 dB | yes |

The model_agreement row is not met at slow. There the detector sets no
DUMP for two of the eight droops of the block run and releases 2.3 to
4.1 ns after the droop has recovered, so the model's dump runs on into
the overshoot. Three attempts are recorded in the design notes, section
10.2.

## 8 Resonance range

The model was rung with the package inductance moved so that the
resonance lies from 10 to 300 MHz at the bench's Q, with the trimmed code
of each corner. The worst of eight step phases is listed below, from
`make resonance` on the circuits and model of 5cf9ed4. These
are model figures, and at slow the model is 1.35 dB from the transistors
at 65 MHz (section 7).

| Resonance | tt | slow | fast |
|---|---|---|---|
| 10 MHz | -0.99 dB | -0.92 dB | -0.95 dB |
| 20 MHz | 0.23 dB | 0.37 dB | 0.10 dB |
| 30 MHz | 2.15 dB | -0.31 dB | 1.84 dB |
| 40 MHz | 3.83 dB | 0.00 dB | 3.58 dB |
| 50 MHz | 3.85 dB | -3.72 dB | 2.63 dB |
| 65 MHz | 2.58 dB | -1.04 dB | 2.78 dB |
| 80 MHz | -0.54 dB | -5.70 dB | 0.41 dB |
| 100 MHz | -4.67 dB | -9.12 dB | -3.49 dB |
| 130 MHz | -7.58 dB | -9.05 dB | 0.00 dB |
| 160 to 300 MHz | 0.00 dB | 0.00 dB | 0.00 dB |

The macro damps the ring from about 30 to 65 MHz at tt and fast and at no
frequency at slow. Above 65 MHz the 1.3 to 1.9 ns from the threshold
crossing to DUMP is a growing part of the ring's period and the dump adds
to the overshoot. From 160 MHz (130 MHz at fast) the droop no longer
reaches V_SW and the array stays passive. The 15 MHz point and the
threshold sweep are in the design notes, section 10.3.

![Model suppression against resonance frequency at tt, slow and fast](resonance.png)

doc/plots.py generated this plot from the CSV that `make resonance`
collects in build/resonance/resonance.csv.

At 65 MHz the suppression grows as V_SW falls at tt, from 1.56 dB at
60 mV to 3.36 dB at 25 mV. At fast it peaks at 3.37 dB near 33 mV, and at
slow no code from 25 to 55 mV damps the ring in the model.
## 9 Layout

The detector is drawn in Magic as one flat cell from the PDK's device
generators, with all its capacitors inside. It measures 194.2 by 407.3 um
(79092 um2), and the MIM capacitors take the upper part of the cell
(design notes, sections 8.1 and 8.8). The cell shows no DRC error in
KLayout or Magic and matches in LVS in the 8b1360d run, which reads the
same area from the GDS that `make layout` builds. Its extraction carries 0.63 pF of wiring on the
nets that switch with the clock, where the schematic estimate was near
0.1 pF (design notes, sections 8.1 and 8.5). This wiring is behind the
quiescent current of section 5.5.

Each transistor is drawn as one finger, in rows with a channel of tracks
below and above each row. The two lines stand in the same rows, each
half-line's ramp, sense and output stages in one row, so that each matched
net keeps the same track in both lines. The comparator's two halves are
mirror images, the four line outputs are drawn at equal length, and the
bank is one row of binary-weighted units with a dummy unit at each end
(design notes, section 8.1).

![Layout of the drawn detector](layout.png)

layout/plot_layout.py (`make plots`) generated this plot from the GDS that
`make layout` builds on the work tree of 8b1360d, where the bank's units
and the filter's base were last shortened.

## 10 Rows still open

The rows of the sign-off's pending list are given below, each with its
figure. Unless a row names another run, its figure comes from the 8b1360d
run on the extracted detector.

| Row                          | Figure |
| ---------------------------- | ------ |
| andecap:spec:suppression_low_hot | 2.17 dB at tt and -0.14 dB at slow, both at 1.62 V and 105 C, against 3 dB (ringing bench on db798a1 with --at vdd=1.62 --at temp=105). The half-lines take about as long as their CLKD windows; with slow transistors the droop stops CLKD doubling. Three sizing attempts are recorded; the best reached 2.98 dB at tt and lost the slow corner (design notes, section 13). |
| andecap:spec:suppression     | 1.25 dB at slow against 3 dB, the worst of eight phases (1.25 to 3.89 dB). In phases 0 and 7 SW first rose 20 ns after the step, past the first trough. 3.32 dB at tt and 3.37 dB at fast are met. The schematic of the latency revision gave 4.62, 3.74 and 4.11 dB. At slow the falling half-lines do not finish inside their CLKD window (design notes, sections 8.7 to 8.9). |
| andecap:spec:trim_landing    | 16 of 18 samples land at 37.5 to 45.0 mV. Tt sample 5 reads 53.5 mV and fast sample 5 62.0 mV, both at code 0, the bottom of the code range. |
| andecap:spec:offset_sigma    | No value: in sample 12 of 20 at tt SW is high with FORCE at VDD at code 16, so its V_SW lies below 0 mV. The other 19 spread from 2.5 to 63.0 mV, a sigma of 15.6 mV computed from their printed values, against 4 mV. 16.2 mV on the schematic of the latency revision. The cause is the sense inverters' trip mismatch over a shallow starved ramp (design notes, section 5), and one attempt was made in the latency revision. |
| andecap:spec:code_step       | 9.9 mV, the top step at tt on the extracted detector, against 8 mV. Code 0 reads 16.4 mV and code 31 80.0 mV, every step is positive and the smallest is 0.4 mV, read in 0.1 mV steps. 7.45 mV on the schematic of the latency revision. |
| andecap:spec:code_step_schematic | 10.1 mV, the top step at tt on the schematic with its estimated wire loads, against 8 mV. Code 0 reads 18.6 mV and code 31 82.3 mV, every step is positive and the smallest is 0.3 mV. Two attempts are recorded in the design notes, section 12. |
| andecap:spec:quiescent       | 1159.2 uA at tt against 400 uA, after the line and comparator stages were sized for the wiring; 815 uA before that. The clock-rate nets carry 0.63 pF of wiring (design notes, section 8.3, item 30). |
| andecap:spec:model_agreement | 1.35 dB at slow against 1 dB (the model -0.10 dB, the transistors 1.25 dB at their worst phase). 0.71 dB at tt and 0.19 dB at fast are met. Three attempts are recorded in the design notes, section 10.2. |
| andecap:faults:timer_to_vdd  | Not caught. With the start-up timer's resistor on VDD the start-up testbench still settles in 81.6, 83.3 and 92.1 ns at tt, slow and fast (77.5, 53.4 and 92.7 ns without it). The mechanism has not been analysed. |
| andecap:faults:link_half_width | Not caught. With the series link's limiter at half width the typical ringing row reads 3.31 dB at tt against 3.32 dB without it. The worst phase's peak-to-peak is the first trough, which comes before the dump acts (design notes, section 10.4). |
| budget_doubler_gap_fast      | Longest CLKD gap 0.755 ns at fast against 0.75 ns (doubler/fast, schematic of the latency revision). The doubler was resized for its extracted wiring since (design notes, section 8.3, item 27), and its block testbench runs without wiring. |
| budget_line_slope_fast       | Line slope 0.61 and 0.65 ps/mV at fast against 0.8 ps/mV (line/fast, schematic of the latency revision). |
| budget_line_supply_tau       | The supply select, local MIM and 10 ohm tester source settle in 85 ps at fast against 50 ps (line/fast, schematic of the latency revision). |
| budget_comparator_slow       | Constant edge to SW 352 to 365 ps at slow and at ss with RC low, against 350 ps (comparator/slow, schematic of the latency revision). |
| budget_comparator_offset     | Latch timing offset sigma 1.6 and 2.8 ps over 12 samples against 1.5 ps (comparator/tt, schematic of the latency revision). |
| budget_array_actuation_fast  | DUMP to S3 at half current 0.203 ns at fast against 0.2 ns (array/fast, schematic of the latency revision, design notes, section 2.5). |
| budget_quiescent_plan        | 391 uA on the schematic of the latency revision and 1159.2 uA on the extracted detector, against the 360 uA of the design's budget. |
| crossing_line_bench          | The line testbench prints no droop lags at ss 1.98 V, ff 1.62 V and ss with RC low, because the variable pulse is swallowed from 50 mV of droop. The detector testbench holds SW at the same crossings (`make crossings`, schematic of the latency revision). |
| block_benches_wiring         | The doubler, line and comparator testbenches run on schematics without wire loads, since LVS refuses the ideal capacitors that stood for them (design notes, section 8.3, item 31). The extracted wiring is judged only through the detector and macro testbenches. |

