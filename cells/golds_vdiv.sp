.subckt golds_vdiv VREF VLO GND

* UNIT STRING
* 25 equal units of about 96 kohm, one above VLO and 24 below, so the ratio
* is 24/25 whatever the sheet resistance and head resistance do.
xtop VREF VLO GND sky130_fd_pr__res_high_po_0p35 l=96

xbot1 VLO tap1 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot2 tap1 tap2 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot3 tap2 tap3 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot4 tap3 tap4 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot5 tap4 tap5 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot6 tap5 tap6 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot7 tap6 tap7 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot8 tap7 tap8 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot9 tap8 tap9 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot10 tap9 tap10 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot11 tap10 tap11 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot12 tap11 tap12 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot13 tap12 tap13 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot14 tap13 tap14 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot15 tap14 tap15 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot16 tap15 tap16 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot17 tap16 tap17 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot18 tap17 tap18 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot19 tap18 tap19 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot20 tap19 tap20 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot21 tap20 tap21 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot22 tap21 tap22 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot23 tap22 tap23 GND sky130_fd_pr__res_high_po_0p35 l=96
xbot24 tap23 GND GND sky130_fd_pr__res_high_po_0p35 l=96

* KICKBACK FILTER
* The low comparator kicks its input by tens of mV at each evaluation through
* the 92 kohm tap. About 1.9 pF holds VLO within a few mV between decisions.
xfilt VLO GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends golds_vdiv
