* ==============================================================================
* natif_filter_open.spice        Biquad macro with its OTA loops opened
* ==============================================================================
* The drawn natif_filter with each summing node cut before its OTA's input,
* each cmfb cut at its OTA and por cut at natif_bias, for the benches that
* open each loop and hold the reset.

.subckt natif_filter_open inp inn outp outn clk iref vdd vss lpp lpn
+ sump1 sumn1 cmfb1 ota1_inn ota1_inp ota1_cmfb sump2 sumn2 cmfb2 ota2_inn ota2_inp ota2_cmfb
+ por bias_por
xclock clk p1 p1b p2 p2b p1e p2e vdd vss natif_clkgen
xbias  iref p1 vbp vbpc vbnc vbn vbref vicm vocm bias_por vdd vss natif_bias

* First integrator
xarray1 inp inn lpp lpn outp outn sump1 sumn1 vicm por p1 p1b p2 p2b p1e p2e vdd vss natif_array1
xota1   ota1_inp ota1_inn outp outn ota1_cmfb vbp vbpc vbnc vbn vdd vss natif_ota
xcmfb1  outp outn cmfb1 vocm vbref por p1 p1b p2 p2b vdd vss natif_cmfb

* Second integrator
xarray2 outp outn lpp lpn sump2 sumn2 vicm por p1 p1b p2 p2b p1e p2e vdd vss natif_array2
xota2   ota2_inp ota2_inn lpp lpn ota2_cmfb vbp vbpc vbnc vbn vdd vss natif_ota
xcmfb2  lpp lpn cmfb2 vocm vbref por p1 p1b p2 p2b vdd vss natif_cmfb
.ends natif_filter_open
