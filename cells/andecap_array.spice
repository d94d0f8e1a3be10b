* ----------------------------------------------------------------------------
* andecap_array.spice  Switched MIM halves with non-overlapping drivers
* ----------------------------------------------------------------------------

.subckt andecap_array SW VDD VSS

* ----------------------------------------------------------------------------
* Capacitor halves
* ----------------------------------------------------------------------------

* C1, top on VDD, 4 x 25 pF
XC1A  VDD     B1      sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XC1B  VDD     B1      sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XC1C  VDD     B1      sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XC1D  VDD     B1      sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8

* C2, bottom on VSS, 4 x 25 pF
XC2A  T2      VSS     sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XC2B  T2      VSS     sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XC2C  T2      VSS     sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XC2D  T2      VSS     sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8

* ----------------------------------------------------------------------------
* Parallel switches
* ----------------------------------------------------------------------------

* S1, about 5 ohm at slow. Half the width that the rest ESR alone would
* ask for, so that its gate empties sooner and the dump starts earlier.
XS1A  B1      G1      VSS  VSS sky130_fd_pr__nfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.6 ps=150.6
XS1B  B1      G1      VSS  VSS sky130_fd_pr__nfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.6 ps=150.6

* S2, about 10 ohm at slow, halved for the same reason
XS2A  T2      G2      VDD  VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
XS2B  T2      G2      VDD  VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
XS2C  T2      G2      VDD  VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
XS2D  T2      G2      VDD  VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6

* ----------------------------------------------------------------------------
* Series link
* ----------------------------------------------------------------------------

* Both ends pass mid-rail during a dump, so the link is an LVT transmission
* gate. Its width sets the dump rate, about 27 mA at the start of a dump at
* slow and 41 mA at fast, to move about half a flip per 2 ns decision.
XS3NA T2      G3N     B1   VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XS3NB T2      G3N     B1   VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XS3PA B1      G3P     T2   VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XS3PB B1      G3P     T2   VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58

* ----------------------------------------------------------------------------
* Input chain
* ----------------------------------------------------------------------------

* Taper of 4 from a small first stage, which keeps the SW load near 8 fF
XIN1P SWB     SW      VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1N SWB     SW      VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XIN2P SWD     SWB     VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIN2N SWD     SWB     VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

XIN3P SWDB    SWD     VDD  VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XIN3N SWDB    SWD     VSS  VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* S1 and S2 gate drive
* ----------------------------------------------------------------------------

* Strong turn-off, straight from SW and never gated, sized to open S1 and
* S2 within about 0.2 ns
XG1N  G1      SWD     VSS  VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XG2P  G2      SWDB    VDD  VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6

* Weak turn-on, held off until the refill sense reports the half full, so
* that S1 and S2 only take the last few tens of pC. The ramps take 30 to
* 80 ns, so the turn-on current stays under the refill current.
XG1P  G1U     PARB    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1Q  G1      B1FULLB G1U  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2N  G2D     PAR     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2Q  G2      T2FULL  G2D  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Refill
* ----------------------------------------------------------------------------

* Mirrored current sink and source, about 2.1 mA a side at fast and 0.8 mA
* at slow, so that the refill draws 4.5 mA or less from the rail. Each
* reference flows only while PAR is high and its switch is not yet on, so
* the array draws no static current.
XRG1  RF1     G1      VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF1  GR1     PARB    RF1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD1  GR1     GR1     VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRO1  GR1     PARB    VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Ratio 38 to the diode
XR1   B1      GR1     VSS  VSS sky130_fd_pr__nfet_01v8 w=38 l=0.5 ad=11.02 as=11.02 pd=76.58 ps=76.58

XRG2  RF2     G2      VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF2  GR2     PAR     RF2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD2  GR2     GR2     VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRO2  GR2     PAR     VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Ratio 92 to the diode, to make up for the weaker PMOS reference
XR2   T2      GR2     VDD  VDD sky130_fd_pr__pfet_01v8 w=92 l=0.5 ad=26.68 as=26.68 pd=184.6 ps=184.6

* ----------------------------------------------------------------------------
* Refill sense
* ----------------------------------------------------------------------------

* B1FULL rises once B1 is within 0.3 to 0.5 V of VSS, and T2FULL once T2
* is within 0.2 to 0.5 V of VDD (fast to slow). A strong LVT input against
* a very weak load sets each trip point near the LVT threshold. Keep the
* loads at l=15 or shorter, because the ss model of a longer weak device
* fails its parameter check at -40 C.
XB1N  B1FULL  B1      VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1P  B1FULL  B1      VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1BN B1FULLB B1FULL  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1BP B1FULLB B1FULL  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XT2P  T2FULLB T2      VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2N  T2FULLB T2      VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2BN T2FULL  T2FULLB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2BP T2FULL  T2FULLB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Gate sensing
* ----------------------------------------------------------------------------

* Ratioed inverters that report a PMOS gate as off only once it is within
* an LVT threshold of VDD
XSS2P S2ON    G2      VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSS2N S2ON    G2      VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XSS3P S3ON    G3P     VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSS3N S3ON    G3P     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Link enable
* ----------------------------------------------------------------------------

* LINK = NOR(SWB, G1, S2ON). The G1 input is LVT, so S1 counts as on
* until its gate is below an LVT threshold.
* Stack of three, widened to keep the link turn-on short
XLKP1 LK1     SWB     VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLKP2 LK2     G1      LK1  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLKP3 LINK    S2ON    LK2  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLKN1 LINK    SWB     VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLKN2 LINK    G1      VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLKN3 LINK    S2ON    VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S3 gate buffers, G3P first to save a stage
XL1P  G3P     LINK    VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL1N  G3P     LINK    VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

XL2P  G3N     G3P     VDD  VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL2N  G3N     G3P     VSS  VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* Parallel enable
* ----------------------------------------------------------------------------

* PAR = NOR(SWD, G3N, S3ON), with an LVT G3N input as for LINK
* Not timing-critical, so small
XPRP1 PR1     SWD     VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRP2 PR2     G3N     PR1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRP3 PAR     S3ON    PR2  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRN1 PAR     SWD     VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRN2 PAR     G3N     VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRN3 PAR     S3ON    VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPBP  PARB    PAR     VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBN  PARB    PAR     VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* B1 is the M3 bottom plate of C1, so it carries the plate's substrate load
CWB1  B1      VSS     1.5p
CWT2  T2      VSS     0.3p
CWG1  G1      VSS     60f
CWG2  G2      VSS     100f
CWG3N G3N     VSS     20f
CWG3P G3P     VSS     20f
CWGR1 GR1     VSS     10f
CWGR2 GR2     VSS     20f
CWSW  SW      VSS     2f
CWSWD SWD     VSS     10f
CWSWB SWDB    VSS     10f
CWPAR PAR     VSS     5f
CWPRB PARB    VSS     5f
CWLK  LINK    VSS     5f
CWB1F B1FULL  VSS     2f
CWT2F T2FULLB VSS     2f
CWS2  S2ON    VSS     3f
CWS3  S3ON    VSS     3f

.ends andecap_array
