* attribution_two_rules.spice  Devices that fit two groups
.subckt mixcase vdd vss if_ip
XMTI1 if_ip gp sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=16 mult=16
XMTX sia gp sib vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=16 mult=16
XRX if_ip gia vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 m=1 mult=1
.ends mixcase
