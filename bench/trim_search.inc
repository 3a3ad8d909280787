* ----------------------------------------------------------------------------
* trim_search.inc  trim code search at 27 C and 1.8 V
* ----------------------------------------------------------------------------
* The search alters vsupply and vt0 to vt3 and reads vdb(out), so a deck that
* includes it must keep those names and save v(out).

.control

* corner to come back to
set trim_temp = $temp
let trim_supply = @vsupply[dc]
set trim_vcorner = "$&trim_supply"

* search conditions
option temp=27
alter vsupply dc=1.8

set trim_index = 0
set trim_code = 8
set trim_error = 1e30
set trim_previous = 0
set trim_step_max_pct = 0
set trim_f3db_untrimmed_khz = 0

* cutoff of every code
* The vector is made in the const plot, so that destroy all leaves it in place.
setplot const
let trim_f3db_khz = vector(16)

repeat 16
  let trim_c = $trim_index
  let trim_b3 = floor(trim_c / 8)
  let trim_b2 = floor((trim_c - 8 * trim_b3) / 4)
  let trim_b1 = floor((trim_c - 8 * trim_b3 - 4 * trim_b2) / 2)
  let trim_b0 = trim_c - 8 * trim_b3 - 4 * trim_b2 - 2 * trim_b1
  let trim_v0 = 1.8 * trim_b0
  let trim_v1 = 1.8 * trim_b1
  let trim_v2 = 1.8 * trim_b2
  let trim_v3 = 1.8 * trim_b3
  alter vt0 dc = $&trim_v0
  alter vt1 dc = $&trim_v1
  alter vt2 dc = $&trim_v2
  alter vt3 dc = $&trim_v3

  ac dec 100 100 100k
  meas ac trim_g0 find vdb(out) at=100 > /dev/null
  let trim_target = trim_g0 - 3
  meas ac trim_f3 when vdb(out)=$&trim_target fall=1 > /dev/null

  * nearest to 10.0 kHz
  let trim_err = abs(trim_f3 - 10e3)
  if trim_err < $trim_error
    set trim_error = "$&trim_err"
    set trim_code = $trim_index
  end

  * largest step between adjacent codes
  if $trim_index > 0
    let trim_step = 100 * abs(trim_f3 / $trim_previous - 1)
    if trim_step > $trim_step_max_pct
      set trim_step_max_pct = "$&trim_step"
    end
  end
  set trim_previous = "$&trim_f3"
  let trim_f3db_khz[$trim_index] = trim_f3 / 1e3
  if $trim_index = 8
    let trim_khz = trim_f3 / 1e3
    set trim_f3db_untrimmed_khz = "$&trim_khz"
  end

  let trim_next = trim_c + 1
  set trim_index = "$&trim_next"
  destroy all
end

* chosen code at the corner
let trim_c = $trim_code
let trim_vdd = $trim_vcorner
let trim_b3 = floor(trim_c / 8)
let trim_b2 = floor((trim_c - 8 * trim_b3) / 4)
let trim_b1 = floor((trim_c - 8 * trim_b3 - 4 * trim_b2) / 2)
let trim_b0 = trim_c - 8 * trim_b3 - 4 * trim_b2 - 2 * trim_b1
let trim_v0 = trim_vdd * trim_b0
let trim_v1 = trim_vdd * trim_b1
let trim_v2 = trim_vdd * trim_b2
let trim_v3 = trim_vdd * trim_b3
alter vt0 dc = $&trim_v0
alter vt1 dc = $&trim_v1
alter vt2 dc = $&trim_v2
alter vt3 dc = $&trim_v3
alter vsupply dc = $trim_vcorner
option temp = $trim_temp
destroy all

.endc
