InilockDivider bank loss
* Tank nodes are held at vdd and driven differentially at 1.6 GHz, so the switched branches see
* the bias and the on-resistance that they have in the oscillator.

Vsup vdd 0 {vdd}
Vp tankp 0 DC {vdd} AC 0.5
Vn tankn 0 DC {vdd} AC -0.5
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Xbank tankp tankn code0 code1 code2 vdd 0 ilfd_bank
.csparam bank_vdd={vdd}

.control
let code = 0
let bank_q = vector(8)
let bank_cap_ff = vector(8)
while code lt 8
  let level0 = bank_vdd * (code - 2 * floor(code / 2))
  let level1 = bank_vdd * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = bank_vdd * floor(code / 4)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  ac lin 1 1.6e9 1.6e9

  * admittance between the tank nodes, then per side
  let admittance = -i(vp)
  let q = imag(admittance) / real(admittance)
  let cap = 1e15 * imag(admittance) / (2 * pi * 1.6e9)
  set bank_q_value = "$&q"
  set bank_cap_value = "$&cap"
  setplot const
  destroy all
  let pick = vector(8) eq code
  let bank_q = bank_q * (1 - pick) + $bank_q_value * pick
  let bank_cap_ff = bank_cap_ff * (1 - pick) + 2 * $bank_cap_value * pick
  let code = code + 1
end
print bank_q bank_cap_ff
let bank_q_least = vecmin(bank_q)
print bank_q_least
.endc
.end
