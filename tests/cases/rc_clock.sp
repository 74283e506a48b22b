RC-filtered clock for the wrdata reader test
* ==============================================================================
* rc_clock.sp                    Clock through an RC, written by wrdata
* ==============================================================================

vclk clk 0   pulse(0 1.8 10n 0.2n 0.2n 48.6n 97.65625n)
r1   clk out 1k
c1   out 0   1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 500n
let vdiff = v(out) - v(clk)
wrdata rc_clock.txt v(clk) out vdiff
.endc
.end
