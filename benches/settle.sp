* Settling of the amplify phase, every trim code
.include ../spice/colsink.sp
.include ../spice/lvlshift.sp
.include ../spice/cds.sp
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp
.include ../spice/column.sp

* column: a 250 mV step through the pixel's output resistance, then the next line's reset level
vcol col_source 0 pwl(0 1.0 1.1u 1.0 1.15u 0.75 5.0u 0.75 5.05u 1.0)
rcol col_source col 20k

.include cycle_sources.sp

* Curve runs (--at curves=1) write the output waveforms at codes 0 and 7 into the run folder.
.param curves=0
.csparam curves={curves}

.control
set num_threads=1
save v(outp) v(outn) v(amp) v(xdut.inp) v(xdut.inn) v(xdut.xcds.sump) v(xdut.xcds.sumn)
set reset_settle_max = 0
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset

  * Run codes 0 and 7 on into the next line's reset, through its sr pulse, to time the reset's settling.
  if ($code = 0) | ($code = 7)
    tran 1n 7.0u 0 2n
  else
    tran 1n 4.8u 0 2n
  end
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

  * Reset settling: from amp's end, the stored input difference and both summing nodes within 10 uV of
  * their values at the next sr's falling edge, 2.16 us later, as in a line
  if ($code = 0) | ($code = 7)
    let stored = v(xdut.inp) - v(xdut.inn)
    meas tran stored_end find stored at=6.999u
    meas tran sump_end find v(xdut.xcds.sump) at=6.999u
    meas tran sumn_end find v(xdut.xcds.sumn) at=6.999u
    let late = time gt 4.84e-6
    let away = (abs(stored - stored_end) gt 10e-6) | (abs(v(xdut.xcds.sump) - sump_end) gt 10e-6)
    let away = away | (abs(v(xdut.xcds.sumn) - sumn_end) gt 10e-6)
    let reset_settle_ns = (vecmax(time * away * late) - 4.84e-6) * 1e9
    echo reset_settle_code{$code}_ns = $&reset_settle_ns
    if reset_settle_ns > $reset_settle_max
      set reset_settle_max = $&reset_settle_ns
    end
  end
  destroy all
end
echo reset_settle_max_ns = $reset_settle_max
.endc
.end
