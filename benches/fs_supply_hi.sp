jewdac fs_supply_hi: 64 uA range, full scale at 1.62 and 1.98 V after one trim at 1.80 V and 27 C (R1)
* See benches/fs_supply.inc for what runs and what is printed.
.param rng_sel = 1
.control
set fsnom = 64e-6
.endc
.include $ROOT/benches/fs_supply.inc
.end
