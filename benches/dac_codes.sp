dac_codes: differential current of every trim code into sense nodes held at their strobe level

* the code is swept as a voltage and split into its bits by the bench
.param vsense=0.2
vdd vdd 0 {vdd}
vcal_done cal_done 0 {vdd}
vsae sae 0 {vdd}
vcode code 0 0
btrim4 trim4 0 v = {vdd} * floor((v(code) + 0.5) / 16)
btrim3 trim3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
btrim2 trim2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim1 trim1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim0 trim0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
vsn sn 0 {vsense}
vsnb snb 0 {vsense}

xdut sn snb sae trim4 trim3 trim2 trim1 trim0 cal_done vdd 0 trim_dac

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1
wrdata dac_codes.txt i(vsn) i(vsnb)
alter vcal_done dc = 0
dc vcode 0 31 1
wrdata dac_search.txt i(vsn) i(vsnb)
echo end of run
.endc
.end
