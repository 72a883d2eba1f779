* Pair bench: every input vector of wc_slice_pair, bits 0 and 1 of wc_carry8 abutted
* Vector i (0 to 31) holds A = i mod 4, B = (i / 4) mod 4 and CI = i / 16, and S[1:0]
* and CO are sampled 0.2 ns before the next vector. An output counts as wrong unless it
* lies within 10 % of the supply from the rail that A + B + CI asks for.

.param period = 2n
.param edge = 50p

Vpower vpwr 0 {vdd}
Vground vgnd 0 0

* Each input bit k toggles every 2^k vectors
Va0 a0 0 PULSE(0 {vdd} {period} {edge} {edge} {period - edge} {2 * period})
Va1 a1 0 PULSE(0 {vdd} {2 * period} {edge} {edge} {2 * period - edge} {4 * period})
Vb0 b0 0 PULSE(0 {vdd} {4 * period} {edge} {edge} {4 * period - edge} {8 * period})
Vb1 b1 0 PULSE(0 {vdd} {8 * period} {edge} {edge} {8 * period - edge} {16 * period})
Vci ci 0 PULSE(0 {vdd} {16 * period} {edge} {edge} {16 * period - edge} {32 * period})

Xpair a0 a1 b0 b1 ci co s0 s1 vgnd vpwr wc_slice_pair

* Output loads: about one wc_inv_2 input each
Cs0 s0 0 4f
Cs1 s1 0 4f
Cco co 0 4f

.control
set num_threads=1
tran 10p 64n
meas tran supply find v(vpwr) at=1n
let applied = 0
let errors = 0
let i = 0
while i < 32
  let a = i - 4 * floor(i / 4)
  let b = floor(i / 4) - 4 * floor(i / 16)
  let sum = a + b + floor(i / 16)
  let expected_s0 = sum - 2 * floor(sum / 2)
  let expected_s1 = floor(sum / 2) - 2 * floor(sum / 4)
  let expected_co = floor(sum / 4)
  let sample = (i + 1) * 2e-9 - 2e-10
  meas tran level_s0 find v(s0) at=$&sample
  meas tran level_s1 find v(s1) at=$&sample
  meas tran level_co find v(co) at=$&sample
  if abs(level_s0 - expected_s0 * supply) > 0.1 * supply
    let errors = errors + 1
  end
  if abs(level_s1 - expected_s1 * supply) > 0.1 * supply
    let errors = errors + 1
  end
  if abs(level_co - expected_co * supply) > 0.1 * supply
    let errors = errors + 1
  end
  let applied = applied + 1
  let i = i + 1
end
echo "applied = $&applied"
echo "errors = $&errors"
.endc

.end
