* attribution_schematic.spice  One device of each group, schematic names
.subckt mixcase vdd vss rf_p rf_n lo_ip if_ip trim0
XMTI1 if_ip gp sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=16 mult=16 ad=0.7703 as=0.7703 pd=10.31 ps=10.31
XMSIA sia gia vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=12 mult=12 ad=0.7854 as=0.7854 pd=10.31 ps=10.31
XMLIA sia gib sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=24 mult=24 ad=0.7552 as=0.7552 pd=10.3 ps=10.3
XRLIP vdd if_ip vss sky130_fd_pr__res_xhigh_po w=0.69 l=19.03 m=2 mult=2
XMKIA lo_ip gia lo_ip lo_ip sky130_fd_pr__pfet_01v8_lvt w=5 l=5 m=32 mult=32 ad=0.7477 as=0.7477 pd=10.3 ps=10.3
XRKIA vsw gia vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 m=1 mult=1
XMCP rf_p gp rf_p rf_p sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=32 mult=32 ad=1.196 as=1.196 pd=16.3 ps=16.3
XRBP vb gp vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 m=1 mult=1
XMWB vsw vsw vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNI0 tb0 trim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends mixcase
