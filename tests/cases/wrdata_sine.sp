wrdata sample for the table reader's test, writes wrdata_sine.txt
vp p 0 sin(0 0.5 2.44g)
vn n 0 sin(0 -0.5 2.44g)
rp p 0 1k
rn n 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 20p 1n
wrdata wrdata_sine.txt v(p) v(n)
.endc
.end
