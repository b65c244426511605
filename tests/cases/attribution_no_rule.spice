* attribution_no_rule.spice  A device on a channel net that fits no group
.subckt mixcase vdd vss if_ip
XMTI1 if_ip gp sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=16 mult=16
XMCAP vss sia vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 m=2 mult=2
.ends mixcase
