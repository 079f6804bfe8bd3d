# draws every device of one cell with the kit's generators, one GDS each
# environment: DEVICES (list written by ortolan export), CELL (prefix of the device cells), OUT (folder)

set style(mosfet) {guard 1 full_metal 1 topc 1 botc 0 viagb 100 viasrc -25 viadrn -25}
set style(mim) {}

proc draw {name generator parameters} {
  global style
  load $name -silent
  box values 0 0 0 0
  if {[string match cap_mim* $generator]} {set class mim} {set class mosfet}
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
