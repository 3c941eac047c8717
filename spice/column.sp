* Column readout macro
* Benches include the leaf blocks (colsink, lvlshift, cds, ota, cmfb, bias) ahead of this file.
.subckt column col outp outn sr ss amp orst trim0 trim1 trim2 vicm vrefp vrefn ibias vdda vddpix vss

* column sink
xsink col iref_sink sr amp vdda vss colsink

* sampling phases to vddpix level
xshift_sr sr sr_h sr_hb vdda vddpix vss lvlshift
xshift_ss ss ss_h ss_hb vdda vddpix vss lvlshift
xshift_sa amp sa_h sa_hb vdda vddpix vss lvlshift

* capacitor network
xcds col sr_h sr_hb ss_h ss_hb sa_h sa_hb orst inp inn outp outn vicm vrefp vrefn vdda vddpix vss cds

* amplifier
xota inp inn outp outn trim0 trim1 trim2 ibias vbnc vbpc vcmfb vdda vss ota
xcmfb outp outn vrefp vrefn vcmfb ibias vdda vss cmfb
xbias ibias vbnc vbpc iref_sink vdda vss bias
.ends column
