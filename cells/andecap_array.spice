* ----------------------------------------------------------------------------
* andecap_array.spice  Switched MIM halves with metered link and refill
* ----------------------------------------------------------------------------

.subckt andecap_array SW DUMP IBA VDD VSS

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

* S1, B1 to VSS
XS1A  B1      G1      VSS  VSS sky130_fd_pr__nfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58
XS1B  B1      G1      VSS  VSS sky130_fd_pr__nfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58

* S2, VDD to T2
XS2A  T2      G2      VDD  VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XS2B  T2      G2      VDD  VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XS2C  T2      G2      VDD  VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

* ----------------------------------------------------------------------------
* Series link
* ----------------------------------------------------------------------------

* Switch, on top so that it cascodes the limiter
XS3A  T2      G3      X    VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XS3B  T2      G3      X    VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Limiter, 1429 times the replica
XLA   X       GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XLB   X       GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XLC   X       GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XLD   X       GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XLE   X       GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XLF   X       GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XLG   X       GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XLH   X       GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XLI   X       GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XLJ   X       GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XLK   X       GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XLL   X       GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* The replica's source rides on B1 with the limiter's, so GL keeps the
* limiter's gate-source voltage through the dump and the body effect
* matches. Its 15 uA flows through S1 at rest.
XLR   GL      GL      B1   VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLRP  GL      IBA     VDD  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Holds GL against the limiter's own gate charge, which rises by a third
* of its channel charge as the limiter leaves triode at the dump edge
XGLA  B1      GL      B1   VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGLB  B1      GL      B1   VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGLC  B1      GL      B1   VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGLD  B1      GL      B1   VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGLE  B1      GL      B1   VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGLF  B1      GL      B1   VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGLG  B1      GL      B1   VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGLH  B1      GL      B1   VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGLI  B1      GL      B1   VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGLJ  B1      GL      B1   VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGLK  B1      GL      B1   VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGLL  B1      GL      B1   VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Cancels most of the rest of that step, because E3 falls as X rises
XCGL  GL      E3      sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* IBA diode, 20 uA. Wide, so that IBA keeps 0.3 V for the sink at ss,
* 1.62 V and -40 C
XBD   IBA     IBA     VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Dump drive
* ----------------------------------------------------------------------------

* First stage kept to the 20 fF that DUMP can drive
XD1P  D1      DUMP    VDD  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD1N  D1      DUMP    VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

XD2P  D2      D1      VDD  VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XD2N  D2      D1      VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* S1 and S2 turn-off
XG1N  G1      D2      VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XD3P  D3      D2      VDD  VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XD3N  D3      D2      VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XG2P  G2      D3      VDD  VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58

* S3 switch drive
XE3P  E3      D2      VDD  VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XE3N  E3      D2      VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XG3P  G3      E3      VDD  VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XG3N  G3      E3      VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ----------------------------------------------------------------------------
* Refill
* ----------------------------------------------------------------------------

* REFILL = NOR(SW, D2)
XRFP1 RF1     SW      VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFP2 REFILL  D2      RF1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFN1 REFILL  SW      VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRFN2 REFILL  D2      VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRBP  REFILLB REFILL  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBN  REFILLB REFILL  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Sink reference, 20 uA while either switch is still open
XKRP  KR1     IBA     VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKRS  KR2     REFILLB KR1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKR1  VBR     G1      KR2  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKR2  VBR     G2B     KR2  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKRD  VBR     VBR     VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKRO  VBR     REFILLB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* B1 sink, 84 times the reference
XKA   K       VBR     VSS  VSS sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XKB   K       VBR     VSS  VSS sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XKC   K       VBR     VSS  VSS sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XKD   K       VBR     VSS  VSS sky130_fd_pr__nfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XKS   B1      REFILL  K    VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* T2 source, 84 times the IBA diode
XHA   H       IBA     VDD  VDD sky130_fd_pr__pfet_01v8 w=168 l=0.5 ad=48.72 as=48.72 pd=336.58 ps=336.58
XHB   H       IBA     VDD  VDD sky130_fd_pr__pfet_01v8 w=168 l=0.5 ad=48.72 as=48.72 pd=336.58 ps=336.58
XHC   H       IBA     VDD  VDD sky130_fd_pr__pfet_01v8 w=168 l=0.5 ad=48.72 as=48.72 pd=336.58 ps=336.58
XHD   H       IBA     VDD  VDD sky130_fd_pr__pfet_01v8 w=168 l=0.5 ad=48.72 as=48.72 pd=336.58 ps=336.58
XHS   T2      REFILLB H    VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ----------------------------------------------------------------------------
* Refill sense
* ----------------------------------------------------------------------------

* F1 rises once B1 is below about an LVT threshold
XF1N  F1      B1      VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF1P  F1      VSS     VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* N2 falls once T2 is within about an LVT threshold of VDD
XF2P  N2      T2      VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF2N  N2      VDD     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Closing S1 and S2
* ----------------------------------------------------------------------------

* S1 closes on 5 uA from IBA once REFILL and F1 are both high
XE1P1 E1B     REFILL  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE1P2 E1B     F1      VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE1N1 E1B     REFILL  E1   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XE1N2 E1      F1      VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU1P  U1      IBA     VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1S  G1      E1B     U1   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S2 closes on 8 uA from the sink reference once REFILL is high and
* N2 low
XF2BP F2      N2      VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2BN F2      N2      VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XE2P1 E2B     REFILL  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2P2 E2B     F2      VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2N1 E2B     REFILL  E2M  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XE2N2 E2M     F2      VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XE2P  E2      E2B     VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2N  E2      E2B     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2S  G2      E2      U2   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2N  U2      VBR     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Keeper, because the sink reference stops once both switches are closed
XG2BP G2B     G2      VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2BN G2B     G2      VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XG2K  G2      G2B     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* B1 is the M3 bottom plate of C1, so it carries the plate's substrate load
CWB1      B1       VSS  1.5p
CWT2      T2       VSS  0.3p
CWX       X        VSS  60f
CWGL      GL       VSS  30f
CWG1      G1       VSS  60f
CWG2      G2       VSS  100f
CWG3      G3       VSS  40f
CWD1      D1       VSS  3f
CWD2      D2       VSS  10f
CWD3      D3       VSS  15f
CWE3      E3       VSS  10f
CWIBA     IBA      VSS  10f
CWREFILL  REFILL   VSS  5f
CWREFILLB REFILLB  VSS  5f
CWVBR     VBR      VSS  10f
CWK       K        VSS  20f
CWH       H        VSS  20f
CWF1      F1       VSS  2f
CWN2      N2       VSS  2f
CWF2      F2       VSS  2f
CWE1B     E1B      VSS  2f
CWE2      E2       VSS  2f
CWG2B     G2B      VSS  2f

.ends andecap_array
