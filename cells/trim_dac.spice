* =============================================================================
* trim_dac.spice       5-bit binary current-steering trim DAC
* =============================================================================

.subckt trim_dac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT IDAC VDDA VSSA

* reference, 15 units
* The output units run with 1.0 V on the drain and give 7% more than the
* diode, so 15 reference units give an LSB near 1.7 nA. That is about 50 e-
* at the typical gain, and the 31 steps span 3.4 times the untrimmed sigma.
XMR1     IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit, 1/8 um in weak inversion, 3.6% current sigma
XMR2     IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3     IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4     IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5     IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR6     IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR7     IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR8     IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR9     IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR10    IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR11    IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR12    IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR13    IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR14    IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR15    IDAC    IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
XMU0_1   unit0   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as the reference

* bit 1, 2 units
XMU1_1   unit1   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as the reference
XMU1_2   unit1   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
XMU2_1   unit2   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as the reference
XMU2_2   unit2   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_3   unit2   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_4   unit2   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, 8 units
XMU3_1   unit3   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as the reference
XMU3_2   unit3   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_3   unit3   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_4   unit3   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_5   unit3   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_6   unit3   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_7   unit3   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_8   unit3   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4, 16 units
XMU4_1   unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same unit as the reference
XMU4_2   unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_3   unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_4   unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_5   unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_6   unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_7   unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_8   unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_9   unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_10  unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_11  unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_12  unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_13  unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_14  unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_15  unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_16  unit4   IDAC  VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches
XMS0     IOUT    TRIM0 unit0 VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, bit 4 carries about 28 nA
XMD0     VDDA    dump0 unit0 VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, keeps the unit conducting
XMS1     IOUT    TRIM1 unit1 VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1     VDDA    dump1 unit1 VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2     IOUT    TRIM2 unit2 VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2     VDDA    dump2 unit2 VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3     IOUT    TRIM3 unit3 VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3     VDDA    dump3 unit3 VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4     IOUT    TRIM4 unit4 VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4     VDDA    dump4 unit4 VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit inverters
XMN0     dump0   TRIM0 VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, static
XMP0     dump0   TRIM0 VDDA  VDDA  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, static
XMN1     dump1   TRIM1 VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1     dump1   TRIM1 VDDA  VDDA  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2     dump2   TRIM2 VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2     dump2   TRIM2 VDDA  VDDA  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3     dump3   TRIM3 VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3     dump3   TRIM3 VDDA  VDDA  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4     dump4   TRIM4 VSSA  VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP4     dump4   TRIM4 VDDA  VDDA  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring
Cw_idac  IDAC  VSSA  5f  $ estimated wire load
Cw_iout  IOUT  VSSA  2f  $ estimated wire load

.ends trim_dac
