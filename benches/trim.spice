* trim search at the operating point, shared by the benches
.control
let trim_target = 40m
let trim_best = 8
let trim_error = 1
let trim_code = 0
while trim_code < 16
  let trim_bit3 = floor(trim_code/8)
  let trim_bit2 = floor(trim_code/4) - 2*floor(trim_code/8)
  let trim_bit1 = floor(trim_code/2) - 2*floor(trim_code/4)
  let trim_bit0 = trim_code - 2*floor(trim_code/2)
  alter etrim3 gain = $&trim_bit3
  alter etrim2 gain = $&trim_bit2
  alter etrim1 gain = $&trim_bit1
  alter etrim0 gain = $&trim_bit0
  op
  let trim_current = i(vchokep) + i(vchoken)
  if abs(trim_current - trim_target) < trim_error
    let trim_error = abs(trim_current - trim_target)
    let trim_best = trim_code
  end
  destroy
  let trim_code = trim_code + 1
end

* apply the chosen code
let trim_bit3 = floor(trim_best/8)
let trim_bit2 = floor(trim_best/4) - 2*floor(trim_best/8)
let trim_bit1 = floor(trim_best/2) - 2*floor(trim_best/4)
let trim_bit0 = trim_best - 2*floor(trim_best/2)
alter etrim3 gain = $&trim_bit3
alter etrim2 gain = $&trim_bit2
alter etrim1 gain = $&trim_bit1
alter etrim0 gain = $&trim_bit0
let trim_error_pct = 100*trim_error/trim_target
echo "trim_code = $&trim_best"
echo "trim_error_pct = $&trim_error_pct"
.endc
