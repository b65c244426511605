* qmixer.spice  written by nickel-sizer size from designs/qmixer.toml, kit sky130
.subckt qmixer vdd vss rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn trim0 trim1 trim2 trim3
XMTI1 if_ip gp sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
XMTI2 if_in gn sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
XMTI3 if_in gp sib vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
XMTI4 if_ip gn sib vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
XMSIA sia gia vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=6 mult=6 ad=0.8458 as=0.8458 pd=10.34 ps=10.34
XMSIB sib gib vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=6 mult=6 ad=0.8458 as=0.8458 pd=10.34 ps=10.34
XMLIA sia gib sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=36 mult=36 ad=0.7451 as=0.7451 pd=10.3 ps=10.3
XMLIB sib gia sib vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=36 mult=36 ad=0.7451 as=0.7451 pd=10.3 ps=10.3
XRLIP vdd if_ip vss sky130_fd_pr__res_xhigh_po w=0.35 l=12.23 m=3 mult=3
XRLIN vdd if_in vss sky130_fd_pr__res_xhigh_po w=0.35 l=12.23 m=3 mult=3
XMKIA lo_ip gia lo_ip lo_ip sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=28 mult=28 ad=0.7509 as=0.7509 pd=10.3 ps=10.3
XMKIB lo_in gib lo_in lo_in sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=28 mult=28 ad=0.7509 as=0.7509 pd=10.3 ps=10.3
XRKIA vsw gia vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.88 m=2 mult=2
XRKIB vsw gib vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.88 m=2 mult=2
XMTQ1 if_qp gp sqa vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
XMTQ2 if_qn gn sqa vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
XMTQ3 if_qn gp sqb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
XMTQ4 if_qp gn sqb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
XMSQA sqa gqa vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=6 mult=6 ad=0.8458 as=0.8458 pd=10.34 ps=10.34
XMSQB sqb gqb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=6 mult=6 ad=0.8458 as=0.8458 pd=10.34 ps=10.34
XMLQA sqa gqb sqa vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=36 mult=36 ad=0.7451 as=0.7451 pd=10.3 ps=10.3
XMLQB sqb gqa sqb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=36 mult=36 ad=0.7451 as=0.7451 pd=10.3 ps=10.3
XRLQP vdd if_qp vss sky130_fd_pr__res_xhigh_po w=0.35 l=12.23 m=3 mult=3
XRLQN vdd if_qn vss sky130_fd_pr__res_xhigh_po w=0.35 l=12.23 m=3 mult=3
XMKQA lo_qp gqa lo_qp lo_qp sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=28 mult=28 ad=0.7509 as=0.7509 pd=10.3 ps=10.3
XMKQB lo_qn gqb lo_qn lo_qn sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=28 mult=28 ad=0.7509 as=0.7509 pd=10.3 ps=10.3
XRKQA vsw gqa vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.88 m=2 mult=2
XRKQB vsw gqb vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.88 m=2 mult=2
XMCP rf_p gp rf_p rf_p sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=30 mult=30 ad=1.498 as=1.498 pd=20.3 ps=20.3
XMCN rf_n gn rf_n rf_n sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=30 mult=30 ad=1.498 as=1.498 pd=20.3 ps=20.3
XRBP vb gp vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.81 m=5 mult=5
XRBN vb gn vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.81 m=5 mult=5
XMR vb vb sr vss sky130_fd_pr__nfet_01v8_lvt w=5.02 l=0.35 m=2 mult=2 ad=1.092 as=1.092 pd=10.47 ps=10.47
XMRS sr vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 mult=2 ad=1.087 as=1.087 pd=10.44 ps=10.44
XMCB vss vb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 m=7 mult=7 ad=0.8286 as=0.8286 pd=10.33 ps=10.33
XMWB vsw vsw vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMWP vsw pb vdd pb sky130_fd_pr__pfet_01v8_lvt w=5 l=3.1 m=8 mult=8 ad=0.8156 as=0.8156 pd=10.33 ps=10.33
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4.6 m=9 mult=9 ad=0.8056 as=0.8056 pd=10.32 ps=10.32
XMN2 pb nb nr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4.6 m=36 mult=36 ad=0.7451 as=0.7451 pd=10.3 ps=10.3
XRR nr vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.63 m=1 mult=1
XMP1 nb pb vdd pb sky130_fd_pr__pfet_01v8_lvt w=5 l=3.1 m=13 mult=13 ad=0.7808 as=0.7808 pd=10.31 ps=10.31
XMP2 pb pb vdd pb sky130_fd_pr__pfet_01v8_lvt w=5 l=3.1 m=16 mult=16 ad=0.7703 as=0.7703 pd=10.31 ps=10.31
XMSU1 su nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU2 pb su vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=4 mult=4 ad=0.9062 as=0.9062 pd=10.36 ps=10.36
XMSU3 su nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=17 mult=17 ad=0.7676 as=0.7676 pd=10.31 ps=10.31
XMPF vb pb vdd pb sky130_fd_pr__pfet_01v8_lvt w=5 l=3.1 m=16 mult=16 ad=0.7703 as=0.7703 pd=10.31 ps=10.31
XMPT0 vb pb ts0 pb sky130_fd_pr__pfet_01v8_lvt w=5 l=3.1 m=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPS0 ts0 tb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI0 tb0 trim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI0 tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT1 vb pb ts1 pb sky130_fd_pr__pfet_01v8_lvt w=5 l=3.1 m=2 mult=2 ad=1.087 as=1.087 pd=10.44 ps=10.44
XMPS1 ts1 tb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 mult=2 ad=0.09135 as=0.09135 pd=1.275 ps=1.275
XMNI1 tb1 trim1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1 tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT2 vb pb ts2 pb sky130_fd_pr__pfet_01v8_lvt w=5 l=3.1 m=4 mult=4 ad=0.9062 as=0.9062 pd=10.36 ps=10.36
XMPS2 ts2 tb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 mult=4 ad=0.07612 as=0.07612 pd=1.202 ps=1.202
XMNI2 tb2 trim2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI2 tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT3 vb pb ts3 pb sky130_fd_pr__pfet_01v8_lvt w=5 l=3.1 m=8 mult=8 ad=0.8156 as=0.8156 pd=10.33 ps=10.33
XMPS3 ts3 tb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=8 mult=8 ad=0.06851 as=0.06851 pd=1.166 ps=1.166
XMNI3 tb3 trim3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI3 tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends qmixer
