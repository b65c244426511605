* qmixer.spice  written by nickel-sizer size from designs/qmixer.toml, kit sky130
.subckt qmixer vdd vss rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn trim0 trim1 trim2 trim3
XMTI1 if_ip gp sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 mult=2
XMTI2 if_in gn sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 mult=2
XMTI3 if_in gp sib vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 mult=2
XMTI4 if_ip gn sib vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 mult=2
XMSIA sia gia vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=8 mult=8
XMSIB sib gib vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=8 mult=8
XMUIA vdd lo_in sia vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=2 mult=2
XMUIB vdd lo_ip sib vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=2 mult=2
XRLIP vdd if_ip vss sky130_fd_pr__res_xhigh_po w=0.69 l=20.93 m=2 mult=2
XRLIN vdd if_in vss sky130_fd_pr__res_xhigh_po w=0.69 l=20.93 m=2 mult=2
XMKIA lo_ip gia lo_ip lo_ip sky130_fd_pr__pfet_01v8_lvt w=5 l=5 m=4 mult=4
XMKIB lo_in gib lo_in lo_in sky130_fd_pr__pfet_01v8_lvt w=5 l=5 m=4 mult=4
XRKIA vsw gia vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 m=1 mult=1
XRKIB vsw gib vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 m=1 mult=1
XMTQ1 if_qp gp sqa vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 mult=2
XMTQ2 if_qn gn sqa vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 mult=2
XMTQ3 if_qn gp sqb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 mult=2
XMTQ4 if_qp gn sqb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 mult=2
XMSQA sqa gqa vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=8 mult=8
XMSQB sqb gqb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=8 mult=8
XMUQA vdd lo_qn sqa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=2 mult=2
XMUQB vdd lo_qp sqb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=2 mult=2
XRLQP vdd if_qp vss sky130_fd_pr__res_xhigh_po w=0.69 l=20.93 m=2 mult=2
XRLQN vdd if_qn vss sky130_fd_pr__res_xhigh_po w=0.69 l=20.93 m=2 mult=2
XMKQA lo_qp gqa lo_qp lo_qp sky130_fd_pr__pfet_01v8_lvt w=5 l=5 m=4 mult=4
XMKQB lo_qn gqb lo_qn lo_qn sky130_fd_pr__pfet_01v8_lvt w=5 l=5 m=4 mult=4
XRKQA vsw gqa vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 m=1 mult=1
XRKQB vsw gqb vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 m=1 mult=1
XMCP rf_p gp rf_p rf_p sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=8 mult=8
XMCN rf_n gn rf_n rf_n sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=8 mult=8
XRBP vb gp vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 m=1 mult=1
XRBN vb gn vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 m=1 mult=1
XMR vb vb sr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=1 mult=1
XMRS sr vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=1 mult=1
XMCB vss vb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 m=2 mult=2
XMWB vsw vsw vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=4 mult=4
XMWP vsw pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8 mult=8
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4 mult=4
XMN2 pb nb nr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=16 mult=16
XRR nr vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.13 m=1 mult=1
XMP1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=16 mult=16
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=16 mult=16
XMSU1 su vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=1 mult=1
XMSU2 pb su vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=4 mult=4
XMSU3 su nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=24 mult=24
XMPF vb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=16 mult=16
XMPT0 vb pb ts0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=1 mult=1
XMPS0 ts0 tb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 mult=1
XMNI0 tb0 trim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1
XMPI0 tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1
XMPT1 vb pb ts1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2
XMPS1 ts1 tb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 mult=2
XMNI1 tb1 trim1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1
XMPI1 tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1
XMPT2 vb pb ts2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4
XMPS2 ts2 tb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=4 mult=4
XMNI2 tb2 trim2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1
XMPI2 tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1
XMPT3 vb pb ts3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8 mult=8
XMPS3 ts3 tb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=8 mult=8
XMNI3 tb3 trim3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1
XMPI3 tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1
.ends qmixer
