* OTA bench surroundings
* A deck drives vdda, sets bit0, bit1 and bit2, and places the bias, OTA and CMFB on the nodes below.

* bias line, 5 uA into the ibias pin through an ammeter
.include bias_line.sp
iline ibias_reference 0 dc 5u
xline line_out ibias_reference vdda bias_line
vline_out line_out ibias 0

* references
Vvrefp vrefpsource 0 0.85
Rvrefp vrefpsource vrefp 100
Vvrefn vrefnsource 0 0.35
Rvrefn vrefnsource vrefn 100

* column sink reference stand-in, its diode sits near 0.7 V
Vsink sinksource 0 0.70
Rsink sinksource iref 10k

* trim code
Vt0 t0source 0 {bit0*vdd}
Rt0 t0source trim0 1k
Vt1 t1source 0 {bit1*vdd}
Rt1 t1source trim1 1k
Vt2 t2source 0 {bit2*vdd}
Rt2 t2source trim2 1k
