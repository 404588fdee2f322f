plaq unit leg, trim codes at VDDQ/2

* Feed the supplies and hold the pad at mid-rail
vdd vdd 0 {vdd}
vq vddq 0 {vddq}
vss vss 0 0
vpad pad 0 {vddq/2}

* Drive the leg's inputs from sources that the control block steps
vpu pu 0 0
vpd pd 0 0
vpc0 pc0 0 0
vpc1 pc1 0 0
vpc2 pc2 0 0
vpc3 pc3 0 0
vnc0 nc0 0 0
vnc1 nc1 0 0
vnc2 nc2 0 0
vnc3 nc3 0 0
xleg pu pd pc0 pc1 pc2 pc3 nc0 nc1 nc2 nc3 pad vdd vddq vss tx_leg

.control
set num_threads=1

* Keep every result in the const plot, because each op opens a new plot and hides the old vectors.
* A vector must be made there before the first op, since let const.name only reaches one that exists.
setplot const
let high = @vdd[dc]
let target = 240
let pu_ohms = vector(16)
let pd_ohms = vector(16)
let valid = 1
let code = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0

* Step the pull-up through its codes, LSB on pcode0
alter vpu dc = $&high
let const.code = 0
while code < 16
  let const.level0 = high * (code - 2 * floor(code / 2))
  let const.level1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let const.level2 = high * (floor(code / 4) - 2 * floor(code / 8))
  let const.level3 = high * floor(code / 8)
  alter vpc0 dc = $&level0
  alter vpc1 dc = $&level1
  alter vpc2 dc = $&level2
  alter vpc3 dc = $&level3
  op
  if vpad#branch > 0
    let const.pu_ohms[code] = (v(vddq) - v(pad)) / vpad#branch
  else
    let const.valid = 0
  end
  let const.code = code + 1
end

* Step the pull-down through its codes with the pull-up off
alter vpu dc = 0
alter vpc0 dc = 0
alter vpc1 dc = 0
alter vpc2 dc = 0
alter vpc3 dc = 0
alter vpd dc = $&high
let const.code = 0
while code < 16
  let const.level0 = high * (code - 2 * floor(code / 2))
  let const.level1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let const.level2 = high * (floor(code / 4) - 2 * floor(code / 8))
  let const.level3 = high * floor(code / 8)
  alter vnc0 dc = $&level0
  alter vnc1 dc = $&level1
  alter vnc2 dc = $&level2
  alter vnc3 dc = $&level3
  op
  if vpad#branch < 0
    let const.pd_ohms[code] = v(pad) / (0 - vpad#branch)
  else
    let const.valid = 0
  end
  let const.code = code + 1
end

* Log both sides' resistance at every code
setplot const
let code = 0
while code < 16
  let up = pu_ohms[code]
  let down = pd_ohms[code]
  echo "leg: code $&code, pull-up $&up Ohm, pull-down $&down Ohm"
  let code = code + 1
end

* Pick each side's code nearest 240 Ohm
let pu_code = 0
let pd_code = 0
let code = 1
while code < 16
  if abs(pu_ohms[code] - target) < abs(pu_ohms[pu_code] - target)
    let pu_code = code
  end
  if abs(pd_ohms[code] - target) < abs(pd_ohms[pd_code] - target)
    let pd_code = code
  end
  let code = code + 1
end
let pu_ohm = pu_ohms[pu_code]
let pd_ohm = pd_ohms[pd_code]
let pu_error_pct = 100 * abs(pu_ohm - target) / target
let pd_error_pct = 100 * abs(pd_ohm - target) / target
let trimmed_error_pct = pu_error_pct
if pd_error_pct > pu_error_pct
  let trimmed_error_pct = pd_error_pct
end

* Print nothing from a sweep with a dead, reversed or shorted side, so the row fails for want of its figure
if vecmin(pu_ohms) < 20 or vecmax(pu_ohms) > 2000 or vecmin(pd_ohms) < 20 or vecmax(pd_ohms) > 2000
  let valid = 0
end
if valid = 1
  print pu_code pu_ohm pu_error_pct
  print pd_code pd_ohm pd_error_pct
  print trimmed_error_pct
else
  echo "leg: a code gave no current, current of the wrong sign, or a resistance outside 20 to 2000 Ohm, so no figure is printed"
end
.endc

.end
