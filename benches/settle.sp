* Settling of the amplify phase, every trim code
.include ../spice/colsink.sp
.include ../spice/lvlshift.sp
.include ../spice/cds.sp
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp
.include ../spice/column.sp

* column: a 250 mV step through the pixel's output resistance
vcol col_source 0 pwl(0 1.0 1.1u 1.0 1.15u 0.75)
rcol col_source col 20k

.include cycle_sources.sp

* Curve runs (--at curves=1) write the output waveforms at codes 0 and 7 into the run folder.
.param curves=0
.csparam curves={curves}

.control
set num_threads=1
save v(outp) v(outn) v(amp)
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  tran 1n 4.8u 0 2n
  meas tran tamp when v(amp)=0.6 rise=1
  let vod = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  meas tran vfinal find vod at=4.78u
  meas tran vcm_final find vcm at=4.78u
  let window = (time gt tamp) * (time lt 4.78e-6)
  let outside = abs(vod - vfinal) gt 1e-3
  let t_settle_max_ns = (vecmax(time * outside * window) - tamp) * 1e9
  let cm_excursion_mv = vecmax(abs(vcm - vcm_final) * window) * 1e3
  if curves > 0
    if ($code = 0) | ($code = 7)
      wrdata settle_code{$code}.dat vod vcm
    end
  end
  echo settle at trim code $code
  print t_settle_max_ns cm_excursion_mv vfinal
  destroy all
end
.endc
.end
