* trim search at 27 C and nominal supplies for the process of the run. The corner
* scales as 1/C, so one sweep at code 6 predicts the code, and the code and its
* neighbour across the target (5 MHz, 10 MHz in the wide mode) are swept to pick the
* nearer. The run then returns to its corner.

.control
set corner_temp = 27
if $?temp
  set corner_temp = $temp
end
let corner_vdd = @vdda[dc]
let corner_vddl = @vddl[dc]
set corner_vdd = $&corner_vdd
set corner_vddl = $&corner_vddl
option temp=27
alter vdda dc=3.3
alter vddl dc=1.2

let search_target = 5meg
let wide_on = @vwide[dc] > 0.5 * corner_vddl
if wide_on
  let search_target = 10meg
end

set trim_code = 6
set trim_error = 1e12
set trial = 6
foreach round 1 2 3
  let code = $trial
  let level0 = 1.2 * (code - 2 * floor(code / 2))
  let level1 = 1.2 * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = 1.2 * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = 1.2 * floor(code / 8)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  ac dec 40 1meg 24meg
  let search_gain = db(abs(vmix_p#branch - vmix_n#branch) / 2)
  meas ac search_ref find search_gain at=1meg
  let search_level = search_ref - 3.0103
  meas ac search_f3 when search_gain=$&search_level fall=1
  let search_error = abs(search_f3 - search_target)
  if search_error < $trim_error
    set trim_error = $&search_error
    set trim_code = $trial
  end
  if $round eq 1
    let scale = (0.80 + 0.03135 * code) * search_f3 / search_target
    let next = floor((scale - 0.80) / 0.03135 + 0.5)
  else
    if search_f3 > search_target
      let next = code + 1
    else
      let next = code - 1
    end
  end
  if next > 15
    let next = 15
  end
  if next < 0
    let next = 0
  end
  set trial = $&next
  destroy
end

* the chosen code, at the corner
let code = $trim_code
let level0 = $corner_vddl * (code - 2 * floor(code / 2))
let level1 = $corner_vddl * (floor(code / 2) - 2 * floor(code / 4))
let level2 = $corner_vddl * (floor(code / 4) - 2 * floor(code / 8))
let level3 = $corner_vddl * floor(code / 8)
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
option temp=$corner_temp
alter vdda dc=$corner_vdd
alter vddl dc=$corner_vddl
echo trim_code = $trim_code
.endc
