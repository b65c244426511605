* attribution_extracted.spice  One device of each group, extraction names
.subckt mixcase vdd vss rf_p rf_n lo_ip if_ip trim0
X6 sia gp if_ip vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.815625 ps=5.95125 w=5 l=0.35 m=16 mult=16
X33 vss gia sia vss sky130_fd_pr__nfet_01v8_lvt ad=0.845833 pd=6.17167 as=0.725 ps=5.29 w=5 l=0.35
+ m=12 mult=12
X2 sia gib sia vss sky130_fd_pr__nfet_01v8_lvt ad=0.785417 pd=5.73083 as=2.9 ps=21.16
* a comment between a card and its continuation
+ w=5 l=0.5 m=24 mult=24
X220 vdd if_ip vss sky130_fd_pr__res_xhigh_po_0p69 l=19.03
X485 vdd if_ip vss
+ sky130_fd_pr__res_xhigh_po_0p69 l=19.03 $ second segment of the leg
X27 lo_ip gia lo_ip lo_ip sky130_fd_pr__pfet_01v8_lvt ad=1.0875 pd=7.935 as=2.175 ps=15.87 w=5 l=5 m=32 mult=32
X208 gia vsw vss sky130_fd_pr__res_xhigh_po_0p35 l=20
X9 rf_p gp rf_p rf_p sky130_fd_pr__pfet_01v8_lvt ad=1.2325 pd=8.80812 as=2.465 ps=17.6162 w=8 l=4 m=32 mult=32
X673 vb gp vss sky130_fd_pr__res_xhigh_po_0p35 l=4
X75 vss vsw vsw vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.35 m=1 mult=1
X145 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=19.03
X207 vss trim0 a_12182_38839# vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.35 m=1 mult=1
C0 a_12182_38839# trim0 10.1428f
C1 vdd if_ip 0.00178f **FLOATING
C2 sia vss 2.3f
.ends mixcase
