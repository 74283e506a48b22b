* ==============================================================================
* natif_filter.spice             NATIF bandpass biquad, top level
* ==============================================================================
* outp/outn is the bandpass output x1; lpp/lpn is the internal lowpass node x2.

.include natif_int1.spice
.include natif_int2.spice

.subckt natif_filter inp inn outp outn clk iref vdd vss
xclock clk p1 p1b p2 p2b p1e p2e vdd vss natif_clkgen
xbias  iref p1 vbp vbpc vbnc vbn vbref vicm vocm por vdd vss natif_bias
xint1  inp inn lpp lpn outp outn vicm vocm por vbp vbpc vbnc vbn vbref
+      p1 p1b p2 p2b p1e p2e vdd vss natif_int1
xint2  outp outn lpp lpn vicm vocm por vbp vbpc vbnc vbn vbref
+      p1 p1b p2 p2b p1e p2e vdd vss natif_int2
.ends natif_filter
