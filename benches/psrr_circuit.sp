* Supply rejection bench circuit, shared by the psrr and psrr_references decks

* Give every node 1 TOhm to ground, because at ss, -20 C and vddpix 3.6 V every operating-point method failed at
* code 7 without it, and the run then started from a transient ramp that drops the .ic values.
.option rshunt=1e12

.param code=0

* Curve runs move both ripple bands by ripple_shift (Hz), set with --at; the sign-off runs leave it at zero.
.param ripple_shift=0

* supplies, the ripple on vdda through the supply's own resistance
* The ripple's sine and cosine parts at each frequency are set per run by four DC sources. It rises over the
* first 0.1 us through vrise, a source that is zero at the operating point, so every run starts from the same
* operating point even where ngspice finds it by a transient ramp of the sources.
vsupply supply_dc 0 {vdd}
vrise rise 0 pwl(0 0 100n 1)
bripple supply_source supply_dc v = v(rise)*(v(sine1)*sin((6.283185307e6 + 6.283185307*{ripple_shift})*time)
+ + v(cosine1)*cos((6.283185307e6 + 6.283185307*{ripple_shift})*time)
+ + v(sine2)*sin((7.330382858e6 + 6.283185307*{ripple_shift})*time)
+ + v(cosine2)*cos((7.330382858e6 + 6.283185307*{ripple_shift})*time))
rsupply supply_source vdda 1
vsine1 sine1 0 0
vcosine1 cosine1 0 0
vsine2 sine2 0 0
vcosine2 cosine2 0 0
vpix vddpix_source 0 {vddpix}
rpix vddpix_source vddpix 10
.include bias_line.sp
iline ibias_reference 0 dc 5u
xline ibias ibias_reference vdda bias_line

* Allow 2 fF of stray capacitance from vdda onto the sink's reference line, onto ibias and onto the sink's held
* gate. Remove the allowance once the strip is drawn and this bench simulates it extracted.
cstray_reference vdda xdut.iref_sink 2f
cstray_ibias vdda ibias 2f
cstray_hold vdda xdut.xsink.hold 2f

* references, with ripple of their own for the references' figure
* vrefp - vrefn carries band 1 differentially and vicm carries band 2, each set per run by two DC sources and
* zero in the runs on vdda.
bvicm vicm_source 0 v = 0.70 + v(rise)*(v(sine4)*sin((7.330382858e6 + 6.283185307*{ripple_shift})*time)
+ + v(cosine4)*cos((7.330382858e6 + 6.283185307*{ripple_shift})*time))
ricm vicm_source vicm 100
bvrefp vrefp_source 0 v = 0.85 + 0.5*v(rise)*(v(sine3)*sin((6.283185307e6 + 6.283185307*{ripple_shift})*time)
+ + v(cosine3)*cos((6.283185307e6 + 6.283185307*{ripple_shift})*time))
rrefp vrefp_source vrefp 100
bvrefn vrefn_source 0 v = 0.35 - 0.5*v(rise)*(v(sine3)*sin((6.283185307e6 + 6.283185307*{ripple_shift})*time)
+ + v(cosine3)*cos((6.283185307e6 + 6.283185307*{ripple_shift})*time))
rrefn vrefn_source vrefn 100
vsine3 sine3 0 0
vcosine3 cosine3 0 0
vsine4 sine4 0 0
vcosine4 cosine4 0 0

* phases of one line through their drivers' resistance
vsr sr_source 0 pwl(0 0 1.2u 0 1.202u {vdd} 2.0u {vdd} 2.002u 0)
rsr sr_source sr 1k
vss ss_source 0 pwl(0 0 4.2u 0 4.202u {vdd} 5.0u {vdd} 5.002u 0)
rss ss_source ss 1k
vorst orst_source 0 pwl(0 {vdd} 5.12u {vdd} 5.122u 0)
rorst orst_source orst 1k
vamp amp_source 0 pwl(0 0 5.16u 0 5.162u {vdd})
ramp amp_source amp 1k

* row logic: pixel reset at vddpix level, row select on
vreset reset_source 0 pwl(0 0 2n {vddpix} 1.0u {vddpix} 1.002u 0)
rreset reset_source pixel_rst 1k
vselect select_source 0 {vddpix}
rselect select_source row 1k

* photodiode without photocurrent: every run takes a dark line
ipd pd 0 pwl(0 0 2.2u 0 2.21u 0 4.2u 0 4.21u 0)

* Start the photodiode where a full-scale line leaves it, and the sampling capacitors' bottom plates, which
* float until sr closes, at a fixed level. The pixel reset rises just after the operating point, because a soft
* reset held at DC leaves the photodiode at a level that differs between runs.
.ic v(pd)={vddpix-1.1} v(xdut.xcds.bottomr)=1.2 v(xdut.xcds.bottoms)=1.2

* Start the column sink's hold latch cleared, as the last line's amp leaves it. Both its states are stable while
* sr and amp are low, and a .nodeset left it between them.
.ic v(xdut.xsink.flag)=0

* trim code
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd*floor(code/4)}
rtrim2 trim2_source trim2 1k

* pixel, macro and next-stage load
xpixel vddpix pixel_rst row col pd 0 pixel3t
* column line of the pixel array, which the benches model as 1 pF
ccolumn col 0 1p
xdut col outp outn sr ss amp orst trim0 trim1 trim2 vicm vrefp vrefn ibias vdda vddpix 0 column
cloadp outp 0 1p
cloadn outn 0 1p

