.subckt golds_stage VIN GND CT CB VOUT P1 P2 ENA SEGH1 SEGH2 SEGH3 SEGH4 SEGH5 FORCE
* S1 VIN-CT and S2 CB-VOUT conduct in phase 1 (P1), S3 CT-VOUT and S4 CB-GND in phase 2 (P2).
* Switch widths are in 3:2:2:1, near the least gate width for a given loop resistance, and the
* p-well of S2 and S3 is on GND, so they carry body effect.
* Each driver is an OAI21, y = !(PH & (SEG | FORCE)), then a taper of about 3 whose last stage
* is about 1 um of NMOS per 26 um of switch NMOS and 40 um of switch PMOS. The S1 drivers have
* one stage more, so their output is low when the switch is on.

* SEGMENT 0
* kept on, at least 10 pC per phase at slow
XS1_0 CT g1_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XS2_0 CB g2_0 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XS3_0 CT g3_0 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XS4_0 CB g4_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58

* driver of S1, wn 0.8, one stage more for the PMOS
XG1_1_0 y1_0 P1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_1_0 y1_0 ENA gp1_0 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_1_0 gp1_0 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_1_0 y1_0 P1 gn1_0 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_1_0 gn1_0 ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_1_0 gn1_0 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_1_0 a1_0 y1_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_1_0 a1_0 y1_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_1_0 b1_0 a1_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_1_0 b1_0 a1_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_1_0 c1_0 b1_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_1_0 c1_0 b1_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1_1_0 g1_0 c1_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XD2_1_0 g1_0 c1_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18

* driver of S2, wn 0.81
XG1_2_0 y2_0 P1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_2_0 y2_0 ENA gp2_0 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_2_0 gp2_0 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_2_0 y2_0 P1 gn2_0 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_2_0 gn2_0 ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_2_0 gn2_0 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_2_0 a2_0 y2_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_2_0 a2_0 y2_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_2_0 b2_0 a2_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_2_0 b2_0 a2_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_2_0 g2_0 b2_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.62 l=0.5 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
XC2_2_0 g2_0 b2_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.81 l=0.5 ad=0.2349 as=0.2349 pd=2.2 ps=2.2

* driver of S3, wn 0.81
XG1_3_0 y3_0 P2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_3_0 y3_0 ENA gp3_0 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_3_0 gp3_0 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_3_0 y3_0 P2 gn3_0 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_3_0 gn3_0 ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_3_0 gn3_0 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_3_0 a3_0 y3_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_3_0 a3_0 y3_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_3_0 b3_0 a3_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_3_0 b3_0 a3_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_3_0 g3_0 b3_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.62 l=0.5 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
XC2_3_0 g3_0 b3_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.81 l=0.5 ad=0.2349 as=0.2349 pd=2.2 ps=2.2

* driver of S4, wn 0.42
XG1_4_0 y4_0 P2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_4_0 y4_0 ENA gp4_0 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_4_0 gp4_0 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_4_0 y4_0 P2 gn4_0 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_4_0 gn4_0 ENA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_4_0 gn4_0 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_4_0 a4_0 y4_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_4_0 a4_0 y4_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_4_0 b4_0 a4_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_4_0 b4_0 a4_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_4_0 g4_0 b4_0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_4_0 g4_0 b4_0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SEGMENT 1
* code 1
XS1_1 CT g1_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XS2_1 CB g2_1 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
XS3_1 CT g3_1 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
XS4_1 CB g4_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5.3 l=0.5 ad=1.537 as=1.537 pd=11.18 ps=11.18

* driver of S1, wn 0.42, one stage more for the PMOS
XG1_1_1 y1_1 P1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_1_1 y1_1 SEGH1 gp1_1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_1_1 gp1_1 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_1_1 y1_1 P1 gn1_1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_1_1 gn1_1 SEGH1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_1_1 gn1_1 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_1_1 a1_1 y1_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_1_1 a1_1 y1_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_1_1 b1_1 a1_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_1_1 b1_1 a1_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_1_1 c1_1 b1_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_1_1 c1_1 b1_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1_1_1 g1_1 c1_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2_1_1 g1_1 c1_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* driver of S2, wn 0.42
XG1_2_1 y2_1 P1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_2_1 y2_1 SEGH1 gp2_1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_2_1 gp2_1 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_2_1 y2_1 P1 gn2_1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_2_1 gn2_1 SEGH1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_2_1 gn2_1 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_2_1 a2_1 y2_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_2_1 a2_1 y2_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_2_1 b2_1 a2_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_2_1 b2_1 a2_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_2_1 g2_1 b2_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_2_1 g2_1 b2_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* driver of S3, wn 0.42
XG1_3_1 y3_1 P2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_3_1 y3_1 SEGH1 gp3_1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_3_1 gp3_1 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_3_1 y3_1 P2 gn3_1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_3_1 gn3_1 SEGH1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_3_1 gn3_1 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_3_1 a3_1 y3_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_3_1 a3_1 y3_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_3_1 b3_1 a3_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_3_1 b3_1 a3_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_3_1 g3_1 b3_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_3_1 g3_1 b3_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* driver of S4, wn 0.42
XG1_4_1 y4_1 P2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_4_1 y4_1 SEGH1 gp4_1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_4_1 gp4_1 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_4_1 y4_1 P2 gn4_1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_4_1 gn4_1 SEGH1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_4_1 gn4_1 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_4_1 a4_1 y4_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_4_1 a4_1 y4_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_4_1 b4_1 a4_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_4_1 b4_1 a4_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_4_1 g4_1 b4_1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_4_1 g4_1 b4_1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SEGMENT 2
* code 2
XS1_2 CT g1_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XS2_2 CB g2_2 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XS3_2 CT g3_2 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XS4_2 CB g4_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* driver of S1, wn 0.53, one stage more for the PMOS
XG1_1_2 y1_2 P1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_1_2 y1_2 SEGH2 gp1_2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_1_2 gp1_2 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_1_2 y1_2 P1 gn1_2 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_1_2 gn1_2 SEGH2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_1_2 gn1_2 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_1_2 a1_2 y1_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_1_2 a1_2 y1_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_1_2 b1_2 a1_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_1_2 b1_2 a1_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_1_2 c1_2 b1_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_1_2 c1_2 b1_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1_1_2 g1_2 c1_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.06 l=0.5 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
XD2_1_2 g1_2 c1_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=0.5 ad=0.1537 as=0.1537 pd=1.64 ps=1.64

* driver of S2, wn 0.54
XG1_2_2 y2_2 P1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_2_2 y2_2 SEGH2 gp2_2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_2_2 gp2_2 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_2_2 y2_2 P1 gn2_2 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_2_2 gn2_2 SEGH2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_2_2 gn2_2 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_2_2 a2_2 y2_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_2_2 a2_2 y2_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_2_2 b2_2 a2_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_2_2 b2_2 a2_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_2_2 g2_2 b2_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.08 l=0.5 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
XC2_2_2 g2_2 b2_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.54 l=0.5 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* driver of S3, wn 0.54
XG1_3_2 y3_2 P2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_3_2 y3_2 SEGH2 gp3_2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_3_2 gp3_2 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_3_2 y3_2 P2 gn3_2 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_3_2 gn3_2 SEGH2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_3_2 gn3_2 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_3_2 a3_2 y3_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_3_2 a3_2 y3_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_3_2 b3_2 a3_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_3_2 b3_2 a3_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_3_2 g3_2 b3_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.08 l=0.5 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
XC2_3_2 g3_2 b3_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.54 l=0.5 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* driver of S4, wn 0.42
XG1_4_2 y4_2 P2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_4_2 y4_2 SEGH2 gp4_2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_4_2 gp4_2 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_4_2 y4_2 P2 gn4_2 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_4_2 gn4_2 SEGH2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_4_2 gn4_2 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_4_2 a4_2 y4_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_4_2 a4_2 y4_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_4_2 b4_2 a4_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_4_2 b4_2 a4_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_4_2 g4_2 b4_2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_4_2 g4_2 b4_2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SEGMENT 3
* code 3
XS1_3 CT g1_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=26.5 l=0.5 ad=7.685 as=7.685 pd=53.58 ps=53.58
XS2_3 CB g2_3 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
XS3_3 CT g3_3 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
XS4_3 CB g4_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8.8 l=0.5 ad=2.552 as=2.552 pd=18.18 ps=18.18

* driver of S1, wn 0.66, one stage more for the PMOS
XG1_1_3 y1_3 P1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_1_3 y1_3 SEGH3 gp1_3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_1_3 gp1_3 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_1_3 y1_3 P1 gn1_3 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_1_3 gn1_3 SEGH3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_1_3 gn1_3 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_1_3 a1_3 y1_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_1_3 a1_3 y1_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_1_3 b1_3 a1_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_1_3 b1_3 a1_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_1_3 c1_3 b1_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_1_3 c1_3 b1_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1_1_3 g1_3 c1_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.32 l=0.5 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XD2_1_3 g1_3 c1_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9 ps=1.9

* driver of S2, wn 0.67
XG1_2_3 y2_3 P1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_2_3 y2_3 SEGH3 gp2_3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_2_3 gp2_3 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_2_3 y2_3 P1 gn2_3 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_2_3 gn2_3 SEGH3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_2_3 gn2_3 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_2_3 a2_3 y2_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_2_3 a2_3 y2_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_2_3 b2_3 a2_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_2_3 b2_3 a2_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_2_3 g2_3 b2_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.34 l=0.5 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
XC2_2_3 g2_3 b2_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92

* driver of S3, wn 0.67
XG1_3_3 y3_3 P2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_3_3 y3_3 SEGH3 gp3_3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_3_3 gp3_3 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_3_3 y3_3 P2 gn3_3 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_3_3 gn3_3 SEGH3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_3_3 gn3_3 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_3_3 a3_3 y3_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_3_3 a3_3 y3_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_3_3 b3_3 a3_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_3_3 b3_3 a3_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_3_3 g3_3 b3_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.34 l=0.5 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
XC2_3_3 g3_3 b3_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92

* driver of S4, wn 0.42
XG1_4_3 y4_3 P2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_4_3 y4_3 SEGH3 gp4_3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_4_3 gp4_3 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_4_3 y4_3 P2 gn4_3 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_4_3 gn4_3 SEGH3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_4_3 gn4_3 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_4_3 a4_3 y4_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_4_3 a4_3 y4_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_4_3 b4_3 a4_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_4_3 b4_3 a4_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_4_3 g4_3 b4_3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_4_3 g4_3 b4_3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SEGMENT 4
* code 4, 3.75 mA at fast with segments 0 to 4
XS1_4 CT g1_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=37 l=0.5 ad=10.73 as=10.73 pd=74.58 ps=74.58
XS2_4 CB g2_4 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=24.5 l=0.5 ad=7.105 as=7.105 pd=49.58 ps=49.58
XS3_4 CT g3_4 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=24.5 l=0.5 ad=7.105 as=7.105 pd=49.58 ps=49.58
XS4_4 CB g4_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=12.3 l=0.5 ad=3.567 as=3.567 pd=25.18 ps=25.18

* driver of S1, wn 0.93, one stage more for the PMOS
XG1_1_4 y1_4 P1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_1_4 y1_4 SEGH4 gp1_4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_1_4 gp1_4 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_1_4 y1_4 P1 gn1_4 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_1_4 gn1_4 SEGH4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_1_4 gn1_4 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_1_4 a1_4 y1_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_1_4 a1_4 y1_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_1_4 b1_4 a1_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_1_4 b1_4 a1_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_1_4 c1_4 b1_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_1_4 c1_4 b1_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1_1_4 g1_4 c1_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.86 l=0.5 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
XD2_1_4 g1_4 c1_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.93 l=0.5 ad=0.2697 as=0.2697 pd=2.44 ps=2.44

* driver of S2, wn 0.94
XG1_2_4 y2_4 P1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_2_4 y2_4 SEGH4 gp2_4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_2_4 gp2_4 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_2_4 y2_4 P1 gn2_4 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_2_4 gn2_4 SEGH4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_2_4 gn2_4 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_2_4 a2_4 y2_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_2_4 a2_4 y2_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_2_4 b2_4 a2_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_2_4 b2_4 a2_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_2_4 g2_4 b2_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.88 l=0.5 ad=0.5452 as=0.5452 pd=4.34 ps=4.34
XC2_2_4 g2_4 b2_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.94 l=0.5 ad=0.2726 as=0.2726 pd=2.46 ps=2.46

* driver of S3, wn 0.94
XG1_3_4 y3_4 P2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_3_4 y3_4 SEGH4 gp3_4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_3_4 gp3_4 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_3_4 y3_4 P2 gn3_4 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_3_4 gn3_4 SEGH4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_3_4 gn3_4 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_3_4 a3_4 y3_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_3_4 a3_4 y3_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_3_4 b3_4 a3_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_3_4 b3_4 a3_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_3_4 g3_4 b3_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.88 l=0.5 ad=0.5452 as=0.5452 pd=4.34 ps=4.34
XC2_3_4 g3_4 b3_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.94 l=0.5 ad=0.2726 as=0.2726 pd=2.46 ps=2.46

* driver of S4, wn 0.47
XG1_4_4 y4_4 P2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_4_4 y4_4 SEGH4 gp4_4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_4_4 gp4_4 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_4_4 y4_4 P2 gn4_4 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_4_4 gn4_4 SEGH4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_4_4 gn4_4 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_4_4 a4_4 y4_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_4_4 a4_4 y4_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_4_4 b4_4 a4_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2_4_4 b4_4 a4_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_4_4 g4_4 b4_4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.94 l=0.5 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
XC2_4_4 g4_4 b4_4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.47 l=0.5 ad=0.1363 as=0.1363 pd=1.52 ps=1.52

* SEGMENT 5
* code 5, sized for R_switch of at most 39 ohm at slow with all six
XS1_5 CT g1_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=158 l=0.5 ad=45.82 as=45.82 pd=316.58 ps=316.58
XS2_5 CB g2_5 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=105 l=0.5 ad=30.45 as=30.45 pd=210.58 ps=210.58
XS3_5 CT g3_5 VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=105 l=0.5 ad=30.45 as=30.45 pd=210.58 ps=210.58
XS4_5 CB g4_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=53 l=0.5 ad=15.37 as=15.37 pd=106.58 ps=106.58

* driver of S1, wn 3.95, one stage more for the PMOS
XG1_1_5 y1_5 P1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_1_5 y1_5 SEGH5 gp1_5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_1_5 gp1_5 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_1_5 y1_5 P1 gn1_5 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_1_5 gn1_5 SEGH5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_1_5 gn1_5 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_1_5 a1_5 y1_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_1_5 a1_5 y1_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_1_5 b1_5 a1_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.88 l=0.5 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
XB2_1_5 b1_5 a1_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.44 l=0.5 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XC1_1_5 c1_5 b1_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.635 l=0.5 ad=0.7641 as=0.7641 pd=5.85 ps=5.85
XC2_1_5 c1_5 b1_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.315 l=0.5 ad=0.3813 as=0.3813 pd=3.21 ps=3.21
XD1_1_5 g1_5 c1_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=7.9 l=0.5 ad=2.291 as=2.291 pd=16.38 ps=16.38
XD2_1_5 g1_5 c1_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3.95 l=0.5 ad=1.1455 as=1.1455 pd=8.48 ps=8.48

* driver of S2, wn 4.04
XG1_2_5 y2_5 P1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_2_5 y2_5 SEGH5 gp2_5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_2_5 gp2_5 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_2_5 y2_5 P1 gn2_5 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_2_5 gn2_5 SEGH5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_2_5 gn2_5 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_2_5 a2_5 y2_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38
XA2_2_5 a2_5 y2_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.45 l=0.5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XB1_2_5 b2_5 a2_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.695 l=0.5 ad=0.7815 as=0.7815 pd=5.97 ps=5.97
XB2_2_5 b2_5 a2_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.345 l=0.5 ad=0.39 as=0.39 pd=3.27 ps=3.27
XC1_2_5 g2_5 b2_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8.08 l=0.5 ad=2.3432 as=2.3432 pd=16.74 ps=16.74
XC2_2_5 g2_5 b2_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4.04 l=0.5 ad=1.1716 as=1.1716 pd=8.66 ps=8.66

* driver of S3, wn 4.04
XG1_3_5 y3_5 P2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_3_5 y3_5 SEGH5 gp3_5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_3_5 gp3_5 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_3_5 y3_5 P2 gn3_5 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_3_5 gn3_5 SEGH5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_3_5 gn3_5 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_3_5 a3_5 y3_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38
XA2_3_5 a3_5 y3_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.45 l=0.5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XB1_3_5 b3_5 a3_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.695 l=0.5 ad=0.7815 as=0.7815 pd=5.97 ps=5.97
XB2_3_5 b3_5 a3_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.345 l=0.5 ad=0.39 as=0.39 pd=3.27 ps=3.27
XC1_3_5 g3_5 b3_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8.08 l=0.5 ad=2.3432 as=2.3432 pd=16.74 ps=16.74
XC2_3_5 g3_5 b3_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4.04 l=0.5 ad=1.1716 as=1.1716 pd=8.66 ps=8.66

* driver of S4, wn 2.04
XG1_4_5 y4_5 P2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_4_5 y4_5 SEGH5 gp4_5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3_4_5 gp4_5 FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4_4_5 y4_5 P2 gn4_5 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5_4_5 gn4_5 SEGH5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6_4_5 gn4_5 FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1_4_5 a4_5 y4_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2_4_5 a4_5 y4_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_4_5 b4_5 a4_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.36 l=0.5 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
XB2_4_5 b4_5 a4_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.68 l=0.5 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
XC1_4_5 g4_5 b4_5 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4.08 l=0.5 ad=1.1832 as=1.1832 pd=8.74 ps=8.74
XC2_4_5 g4_5 b4_5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.04 l=0.5 ad=0.5916 as=0.5916 pd=4.66 ps=4.66
.ends golds_stage
