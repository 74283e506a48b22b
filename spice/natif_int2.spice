* ==============================================================================
* natif_int2.spice               Second (lowpass) bilinear integrator
* ==============================================================================
* sump feeds the OTA's inverting input, so outp follows the charge on CF2 at sump.

.subckt natif_int2 bpp bpn outp outn vicm vocm por vbp vbpc vbnc vbn vbref
+ p1 p1b p2 p2b p1e p2e vdd vss
xarray bpp bpn outp outn sump sumn vicm por p1 p1b p2 p2b p1e p2e vdd vss natif_array2
xota   sumn sump outp outn cmfb vbp vbpc vbnc vbn vdd vss natif_ota
xcmfb  outp outn cmfb vocm vbref por p1 p1b p2 p2b vdd vss natif_cmfb
.ends natif_int2
