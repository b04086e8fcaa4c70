jewdac fs_supply_lo: 16 uA range, full scale at 1.62 and 1.98 V after one trim at 1.80 V and 27 C (R1)
* See benches/fs_supply.inc for what runs and what is printed.
.param rng_sel = 0
.control
set fsnom = 16e-6
.endc
.include $ROOT/benches/fs_supply.inc
.end
