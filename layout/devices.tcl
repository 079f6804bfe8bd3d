# draws every device of one cell with the kit's generators, one GDS each
# environment: DEVICES (list of name, model and parameters), CELL (prefix of the device cells), OUT (folder)

# no guard ring: the rows of a cell carry the taps
set style(mosfet) {guard 0 full_metal 1 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100}
set style(res) {guard 0}
set style(mim) {}

proc draw {name generator parameters} {
  global style
  load $name -silent
  box values 0 0 0 0
  switch -glob $generator {
    cap_mim* {set class mim}
    res_* {set class res}
    default {set class mosfet}
  }
  set merged [dict merge [sky130::sky130_fd_pr__${generator}_defaults] $style($class) $parameters]
  sky130::sky130_fd_pr__${generator}_draw $merged
  save $name
  gds write $name.gds
}

source $env(DEVICES)
file mkdir $env(OUT)
cd $env(OUT)
foreach entry $devices {
  lassign $entry name model parameters
  draw $env(CELL)_$name [string map {sky130_fd_pr__ {}} $model] $parameters
}
quit -noprompt
