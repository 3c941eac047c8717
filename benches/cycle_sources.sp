* Sources for one compressed sampling cycle
* Shared by the settle and offset benches. One cycle samples reset at 1.0 us and signal at 2.1 us,
* releases orst at 2.14 us and amplifies from 2.18 us, as the sequencer does in a line. The line ends as the
* sequencer ends it, orst at 4.80 us and amp off at 4.84 us, and the next line's sr runs from 6.20 us to
* 7.00 us, as far from the end of amp as sr is in a line.

.param vddpix=3.3
.param code=0

* supplies, references and bias
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 1
vpix vddpix_source 0 {vddpix}
rpix vddpix_source vddpix 10
.include bias_line.sp
iline ibias_reference 0 dc 5u
xline ibias ibias_reference vdda bias_line
vicm vicm_source 0 0.70
ricm vicm_source vicm 100
vrefp vrefp_source 0 0.85
rrefp vrefp_source vrefp 100
vrefn vrefn_source 0 0.35
rrefn vrefn_source vrefn 100

* phases through their drivers' resistance
vsr sr_source 0 pwl(0 0 0.2u 0 0.202u 1.2 1.0u 1.2 1.002u 0 6.2u 0 6.202u 1.2 7.0u 1.2 7.002u 0)
rsr sr_source sr 1k
vss ss_source 0 pwl(0 0 1.3u 0 1.302u 1.2 2.1u 1.2 2.102u 0)
rss ss_source ss 1k
vorst orst_source 0 pwl(0 1.2 2.14u 1.2 2.142u 0 4.80u 0 4.802u 1.2)
rorst orst_source orst 1k
vamp amp_source 0 pwl(0 0 2.18u 0 2.182u 1.2 4.84u 1.2 4.842u 0)
ramp amp_source amp 1k

* trim code
vtrim0 trim0 0 {1.2*(code-2*floor(code/2))}
vtrim1 trim1 0 {1.2*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {1.2*floor(code/4)}

* column line of the pixel array, which the benches model as 1 pF
ccolumn col 0 1p

* macro and next-stage load
xdut col outp outn sr ss amp orst trim0 trim1 trim2 vicm vrefp vrefn ibias vdda vddpix 0 column
cloadp outp 0 1p
cloadn outn 0 1p
