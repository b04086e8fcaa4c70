* Full scale against the supply, trimmed once at 1.80 V (review finding R1), shared by fs_supply_lo and
* fs_supply_hi. The bench sets .param rng_sel (0 = 16 uA, 1 = 64 uA) and the control variable fsnom
* (nominal full scale, A), then includes this file.
* The whole DAC (benches/fixture.inc), code 255 into the sensor model. The supply source is set to 1.80 V
* and the part is trimmed at 27 C by benches/trim27.inc (the trim search of F8); then one DC sweep of the
* supply, 1.62, 1.80 and 1.98 V, at 27 C, with the trim code held. Every logic input follows v(vdd), so the
* part sees its logic levels at the supply it runs at. The process, resistor and capacitor corners are the
* run's own; the row is judged at 27 C (at = {temp = 27}).
* Prints, in LSB of the range (nominal full scale / 255):
*   fs_move_lsb            the larger |I(255) move| at 1.62 or 1.98 V from its 1.80 V value (R1: <= 0.5)
*   fs_move_162_lsb, fs_move_198_lsb  the signed moves
*   fs_err_162_lsb, fs_err_180_lsb, fs_err_198_lsb  full-scale error at each supply (trim residual included)
*   supply_coef_lsb_per_v  (I(255) at 1.98 V - at 1.62 V) / 0.36 V
*   trim_code              the 27 C trim code found at 1.80 V; fs_ua_180, full scale at 1.80 V in uA
* The run fails (quit 1) when the trim search fails or a supply point does not converge.
vcode code 0 255
.include $ROOT/benches/fixture.inc
.control
alter vdd dc = 1.8
.endc
.include $ROOT/benches/trim27.inc
.control
set num_threads=1
optran 1 1 1 0 10u 0
let lsb = $fsnom / 255
alter vcode dc = 255
dc vdd 1.62 1.98 0.18 temp 27 27 1
let ifs = i(vsense)
let n = length(ifs)
if n ne 3
  echo "fs_supply: only $&n of 3 supply points converged"
  quit 1
end
let m162 = (ifs[0] - ifs[1]) / lsb
let m198 = (ifs[2] - ifs[1]) / lsb
let mv = (abs(m162) + abs(m198) + abs(abs(m162) - abs(m198))) / 2
let e162 = (ifs[0] - $fsnom) / lsb
let e180 = (ifs[1] - $fsnom) / lsb
let e198 = (ifs[2] - $fsnom) / lsb
let coef = (ifs[2] - ifs[0]) / 0.36 / lsb
let fsua = ifs[1] * 1e6
echo "trim_code = $trimk"
echo "fs_ua_180 = $&fsua"
echo "fs_move_lsb = $&mv"
echo "fs_move_162_lsb = $&m162"
echo "fs_move_198_lsb = $&m198"
echo "fs_err_162_lsb = $&e162"
echo "fs_err_180_lsb = $&e180"
echo "fs_err_198_lsb = $&e198"
echo "supply_coef_lsb_per_v = $&coef"
.endc
