wrdata sample for the reader tests, an rc low-pass driven by a 50 ps ramp
* the reader tests run it with ngspice -b in a folder of their own
V_in in 0 PWL(0 0 1n 0 1.05n 1.2 6n 1.2 6.05n 0)
R_load in out 10k
C_load out 0 100f
.tran 20p 10n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wrdata_rc.txt v(in) v(out) i(V_in)
.endc
.end
