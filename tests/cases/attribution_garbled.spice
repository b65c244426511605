* attribution_garbled.spice  A device card cut short
.subckt mixcase vdd vss if_ip
XMTI1 if_ip gp sia vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=16 mult=16
XMTI2 if_in gn sia sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=16 mult=
.ends mixcase
