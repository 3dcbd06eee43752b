1 GHz square wave at 40% duty for the wrdata loader tests
Vclk clk 0 pulse(0 1.8 0 50p 50p 350p 1n)
Rs clk out 200
Cl out 0 5f
.option method=trap
.control
tran 25p 4n
wrdata square_pairs.txt v(clk) v(out)
set wr_singlescale
set wr_vecnames
wrdata square_single.txt v(clk) v(out)
.endc
.end
