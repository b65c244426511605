* conv.sp  qmixer conversion gain, coherent window, LO running
* ----------------------------------------------------------------------
* RF 1575.95 MHz, LO 1571.65 MHz (low side), IF 4.3 MHz. The window of
* 465.1163 ns holds 733 RF, 731 LO and 2 IF cycles, after 150 ns of
* settling. lo_qp lags lo_ip by a quarter LO period. The Q phases hold
* their mid level for that quarter period and start from it, as the I phases
* do at zero: a phase that jumped to its peak at zero would leave a DC step
* on its AC-coupled switch gate that the bias resistors take some 300 ns to
* remove, and the Q pairs would run unequal through the window.
* ----------------------------------------------------------------------
.param trim_code = 8
.param prf_dbm   = -40
.param rf_cm     = 0.05
.param frf       = 1575.95e6
.param flo       = 1571.65e6
.param arf       = {sqrt(2*50*1e-3*pow(10, prf_dbm/10))}
.param bit0      = {trim_code - 2*floor(trim_code/2)}
.param bit1      = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param bit2      = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param bit3      = {floor(trim_code/8)}

* ---- Supply and trim -----------------------------------------------------
vdd   vdd   0  {vdd}
vss   vss   0  0
vt0   trim0 0  {vdd*bit0}
vt1   trim1 0  {vdd*bit1}
vt2   trim2 0  {vdd*bit2}
vt3   trim3 0  {vdd*bit3}

* ---- RF, differential ----------------------------------------------------
vrfp  rf_p  0  sin({rf_cm} {arf/2}  {frf})
vrfn  rf_n  0  sin({rf_cm} {-arf/2} {frf})

* ---- LO, four phases --------------------------------------------------------
vlip  lo_ip 0  dc {vdd/2} sin({vdd/2} {vdd/2} {flo} 0 0 0)
vlin  lo_in 0  dc {vdd/2} sin({vdd/2} {vdd/2} {flo} 0 0 180)
vlqp  lo_qp 0  dc {vdd/2} sin({vdd/2} {vdd/2} {flo} {0.25/flo} 0 0)
vlqn  lo_qn 0  dc {vdd/2} sin({vdd/2} {vdd/2} {flo} {0.25/flo} 0 180)
.csparam supply = {vdd}

* ---- IF loads ------------------------------------------------------------
cip   if_ip 0  0.5p
cin   if_in 0  0.5p
cqp   if_qp 0  0.5p
cqn   if_qn 0  0.5p

xdut vdd vss rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn
+    trim0 trim1 trim2 trim3 qmixer

* The reference resistor's voltage coefficients also let the operating point
* solve with nr some 100 kV high, where the resistor is open and the
* generator off. One mismatch sample's op found that state on the extraction
* in ngspice's hsa mode, so nr starts from its normal level.
.nodeset v(xdut.nr)=0.035

* ---- Transconductor copies -------------------------------------------------
* The extraction renumbers the block's devices, so each transconductor is
* copied here with the block's gate, drain and source voltages, and its
* current is read in the source that drives the copy's drain. w, l and m
* must follow the block's transconductor.
egp   cgp   0  xdut.gp   0  1
egn   cgn   0  xdut.gn   0  1
esia  csia  0  xdut.sia  0  1
esib  csib  0  xdut.sib  0  1
esqa  csqa  0  xdut.sqa  0  1
esqb  csqb  0  xdut.sqb  0  1
edi1  cdi1  0  if_ip     0  1
edi2  cdi2  0  if_in     0  1
edi3  cdi3  0  if_in     0  1
edi4  cdi4  0  if_ip     0  1
edq1  cdq1  0  if_qp     0  1
edq2  cdq2  0  if_qn     0  1
edq3  cdq3  0  if_qn     0  1
edq4  cdq4  0  if_qp     0  1
xci1  cdi1  cgp  csia  0  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
xci2  cdi2  cgn  csia  0  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
xci3  cdi3  cgp  csib  0  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
xci4  cdi4  cgn  csib  0  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
xcq1  cdq1  cgp  csqa  0  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
xcq2  cdq2  cgn  csqa  0  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
xcq3  cdq3  cgp  csqb  0  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3
xcq4  cdq4  cgn  csqb  0  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=20 mult=20 ad=0.7612 as=0.7612 pd=10.3 ps=10.3

.control
tran 28.388p 615.1163n 150n
meas tran supply_avg avg i(vdd) from=150n to=615.1163n
let core_current_ua = -supply_avg*1e6
echo "core_current_ua = $&core_current_ua"
* The drain source carries the copy's drain current out of its + node, so
* the mean is negated.
foreach device i1 i2 i3 i4 q1 q2 q3 q4
  meas tran drain_$device avg i(ed$device) from=150n to=615.1163n
  let transconductor_ua = -drain_$device*1e6
  echo "transconductor_ua_$device = $&transconductor_ua"
end
linearize v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf_p) v(rf_n)
wrdata conv_wave.txt v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf_p) v(rf_n)
* The LO pins are frozen in one phase for the static point. The switch gates
* are AC-coupled, so they rest at their bias and both pairs conduct a little.
alter vlip dc = $&supply
alter vlqp dc = $&supply
alter vlin dc = 0
alter vlqn dc = 0
op
let static_current_ua = -i(vdd)*1e6
echo "static_current_ua = $&static_current_ua"
.endc
.end
