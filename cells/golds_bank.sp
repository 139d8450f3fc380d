.subckt golds_bank VIN GND CT CB VOUT
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5
+ G2_0 G2_1 G2_2 G2_3 G2_4 G2_5
+ G3_0 G3_1 G3_2 G3_3 G3_4 G3_5
+ G4_0 G4_1 G4_2 G4_3 G4_4 G4_5
* S1 VIN-CT and S2 CB-VOUT conduct in phase 1, S3 CT-VOUT and S4 CB-GND in phase 2
* widths in 3:2:2:1, near the least gate width for a given loop resistance
* p-well of S2 and S3 on GND for now, so they carry body effect

* SEGMENT 0
* kept on, at least 10 pC per phase at slow
XS1_0 CT G1_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XS2_0 CB G2_0 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XS3_0 CT G3_0 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XS4_0 CB G4_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58

* SEGMENT 1
* code 1
XS1_1 CT G1_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XS2_1 CB G2_1 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
XS3_1 CT G3_1 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
XS4_1 CB G4_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5.3 l=0.5 ad=1.537 as=1.537 pd=11.18 ps=11.18

* SEGMENT 2
* code 2
XS1_2 CT G1_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XS2_2 CB G2_2 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XS3_2 CT G3_2 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XS4_2 CB G4_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* SEGMENT 3
* code 3
XS1_3 CT G1_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=26.5 l=0.5 ad=7.685 as=7.685 pd=53.58 ps=53.58
XS2_3 CB G2_3 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
XS3_3 CT G3_3 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
XS4_3 CB G4_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8.8 l=0.5 ad=2.552 as=2.552 pd=18.18 ps=18.18

* SEGMENT 4
* code 4, 3.75 mA at fast with segments 0 to 4
XS1_4 CT G1_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=37 l=0.5 ad=10.73 as=10.73 pd=74.58 ps=74.58
XS2_4 CB G2_4 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=24.5 l=0.5 ad=7.105 as=7.105 pd=49.58 ps=49.58
XS3_4 CT G3_4 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=24.5 l=0.5 ad=7.105 as=7.105 pd=49.58 ps=49.58
XS4_4 CB G4_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12.3 l=0.5 ad=3.567 as=3.567 pd=25.18 ps=25.18

* SEGMENT 5
* code 5, R_switch 39 ohm at slow with all six
XS1_5 CT G1_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=158 l=0.5 ad=45.82 as=45.82 pd=316.58 ps=316.58
XS2_5 CB G2_5 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=105 l=0.5 ad=30.45 as=30.45 pd=210.58 ps=210.58
XS3_5 CT G3_5 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=105 l=0.5 ad=30.45 as=30.45 pd=210.58 ps=210.58
XS4_5 CB G4_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=53 l=0.5 ad=15.37 as=15.37 pd=106.58 ps=106.58
.ends golds_bank
