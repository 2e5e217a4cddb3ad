* one held source and one trnoise source, both with a new value every clock period of 10 ns
* The clock edges fall at 5 ns + k 10 ns: in the middle of each held value, and halfway between
* two trnoise points, where trnoise interpolates.
Vheld held 0 dc 0 trrandom(2 10n 0 1 0)
Vtrn trn 0 dc 0 trnoise(1 10n 0 0)
Rheld held 0 1k
Rtrn trn 0 1k
.option seed=11
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 20.01u 0 1n
wrdata held_sign.txt v(held) v(trn)
.endc
.end
