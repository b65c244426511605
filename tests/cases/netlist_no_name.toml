# ----------------------------------------------------------------------
# netlist_no_name.toml  Design table without a name
# ----------------------------------------------------------------------

[design]
kits   = ["sky130", "sg13g2"]
ports  = ["vdd", "vss", "rf_p", "rf_n", "lo_ip", "lo_in", "lo_qp", "lo_qn",
          "if_ip", "if_in", "if_qp", "if_qn", "trim0", "trim1", "trim2", "trim3"]

# ---- Sizes, SKY130 ------------------------------------------------------
[sizes.sky130]
transconductor = { w = 5.0,  l = 0.35, m = 8 }
switch         = { w = 5.0,  l = 0.35, m = 8 }
lift           = { w = 5.0,  l = 0.5,  m = 24 }
load           = { w = 0.69, l = 21.0, m = 2 }
coupling       = { w = 8.0,  l = 4.0,  m = 8 }
bias_res       = { w = 0.35, l = 20.0, m = 1 }
tail           = { w = 5.0,  l = 0.35, m = 1 }
replica_switch = { w = 5.0,  l = 0.35, m = 1 }
bias_cap       = { w = 5.0,  l = 5.0,  m = 2 }
ref_n1         = { w = 4.0,  l = 1.0,  m = 4 }
ref_n2         = { w = 4.0,  l = 1.0,  m = 16 }
ref_res        = { w = 0.35, l = 8.0,  m = 1 }
ref_p          = { w = 4.0,  l = 1.0,  m = 16 }
trim_fixed     = { w = 4.0,  l = 1.0,  m = 16 }
trim_unit      = { w = 4.0,  l = 1.0,  m = 1 }
trim_switch    = { w = 1.0,  l = 0.35, m = 1 }
inverter_n     = { w = 0.42, l = 0.35, m = 1 }
inverter_p     = { w = 0.42, l = 0.35, m = 1 }
startup_pull   = { w = 0.42, l = 8.0,  m = 1 }
startup_kick   = { w = 1.0,  l = 0.35, m = 1 }
startup_sense  = { w = 4.0,  l = 1.0,  m = 4 }
