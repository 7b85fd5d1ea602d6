* ALKIR converter bench records

* reset plus 136 cycles of conversion and a few to spare
* Device bypass skips the model load of a transistor whose terminals have not
* moved since the last iteration. At ss_cold it cut the run from 989 s to 753 s
* of CPU with the same codes, y and power, and alpha within 0.0002.
.option klu bypass=1
.tran 1n {144/fclk}

.control
save src_p src_n vinp dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
save xcore.cmp_p xcore.cmp_n xcore.xhp.ga1
save vdda#branch vrefps#branch vcms#branch vrefns#branch
run

* name the vectors that converter_post.py reads
let tap1_gate = v(xcore.xhp.ga1)
let tap1_in = v(vinp)
let cmp_p = v(xcore.cmp_p)
let cmp_n = v(xcore.cmp_n)
let i_vdda = i(vdda)
let i_vrefp = i(vrefps)
let i_vcm = i(vcms)
let i_vrefn = i(vrefns)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata converter.dat src_p src_n tap1_gate tap1_in dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid cmp_p cmp_n i_vdda i_vrefp i_vcm i_vrefn
rusage traniter tranpoints accept rejected
shell python3 $ROOT/tools/process_cpu.py
.endc
