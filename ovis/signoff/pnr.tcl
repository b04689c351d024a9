# OVIS block place and route: a plain OpenROAD script (no ORFS).
# Inputs come in by environment variables (set by ovis/signoff/pnr.py):
#   OVIS_TLEF OVIS_LEF OVIS_VERILOG OVIS_TOP OVIS_ROWS OVIS_UTIL OVIS_DENSITY
#   OVIS_THREADS OVIS_SITE OVIS_TAP OVIS_FILL OVIS_TRACKS OVIS_DEF OVIS_PWR_V
#   OVIS_VIA_LEF OVIS_DEFAULT_VIA (optional: a two-cut met1-met2 via for the router)
# Every stage prints "OVIS_STAGE <name> <seconds>"; the script ends with
# "OVIS_DONE" (the caller judges by that and by DRT-0199, never by exit code).

proc env_or {name default} {
    if {[info exists ::env($name)]} { return $::env($name) }
    return $default
}
set t_last [clock milliseconds]
proc stage {name} {
    set now [clock milliseconds]
    puts [format "OVIS_STAGE %s %.3f" $name [expr {($now - $::t_last) / 1000.0}]]
    set ::t_last $now
}

set rows    $::env(OVIS_ROWS)
set util    [env_or OVIS_UTIL 0.5]
set density [env_or OVIS_DENSITY 0.55]
set threads [env_or OVIS_THREADS 1]
set site    [env_or OVIS_SITE ovis_core]
set tap     [env_or OVIS_TAP ovis_tap_1]
set fill    [env_or OVIS_FILL ovis_fill_1]

read_lef $::env(OVIS_TLEF)
set default_via [env_or OVIS_DEFAULT_VIA ""]
if {$default_via ne ""} { read_lef $::env(OVIS_VIA_LEF) }
read_lef $::env(OVIS_LEF)
read_verilog $::env(OVIS_VERILOG)
link_design $::env(OVIS_TOP)
stage read

# ---- floorplan: exactly $rows rows of $site -------------------------------
set db    [ord::get_db]
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set s "NULL"
foreach lib [$db getLibs] {
    set found [$lib findSite $site]
    if {$found ne "NULL"} { set s $found }
}
if {$s eq "NULL"} { puts "OVIS_ERROR: site $site not found"; exit 1 }
set site_w [$s getWidth]
set site_h [$s getHeight]
set tap_m  [$db findMaster $tap]
if {$tap_m eq "NULL"} { puts "OVIS_ERROR: tap master $tap not found"; exit 1 }

set area 0
set widest 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set area [expr {$area + double([$m getWidth]) * [$m getHeight]}]
    if {[$m getWidth] > $widest} { set widest [$m getWidth] }
}
# Row length (dbu) for the requested utilisation, plus one tap per tap distance
# of row, rounded up to whole sites; never narrower than 4 widest cells.
set row_len [expr {$area / ($util * $rows * $site_h)}]
set row_len [expr {$row_len * (1.0 + double([$tap_m getWidth]) / ($::env(OVIS_TAP_DISTANCE) * $dbu))}]
set row_len [expr {max($row_len, 4.0 * $widest + 2 * [$tap_m getWidth])}]
set nsites  [expr {int(ceil($row_len / $site_w))}]
# Margins: 10 sites left/right, one row height below/above (room for pins
# and for the half rails that stick out of the outer rows).
set mx [expr {10 * $site_w}]
set my $site_h
set core_w [expr {$nsites * $site_w}]
set core_h [expr {$rows * $site_h}]
set um [expr {1.0 / $dbu}]
initialize_floorplan -site $site \
    -die_area  [list 0 0 [expr {(2 * $mx + $core_w) * $um}] [expr {(2 * $my + $core_h) * $um}]] \
    -core_area [list [expr {$mx * $um}] [expr {$my * $um}] \
                     [expr {($mx + $core_w) * $um}] [expr {($my + $core_h) * $um}]]
set made [llength [$block getRows]]
puts "OVIS_ROWS $made"
if {$made != $rows} { puts "OVIS_ERROR: asked for $rows rows, floorplan made $made"; exit 1 }
source [env_or OVIS_TRACKS $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl]
stage floorplan

tapcell -distance $::env(OVIS_TAP_DISTANCE) -tapcell_master $tap
stage tapcell

# ---- power ------------------------------------------------------------
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins {met4}
# Follow-pin rails match the cells' met1 rails (width from the rule table, centred on row edges).
add_pdn_stripe -grid grid -layer met1 -width $::env(OVIS_RAIL_WIDTH) -followpins
# met4 straps tie the rows together: at least two per net across the core.
set strap_pitch [expr {min(27.14, floor($core_w / 2.0 / $site_w) * $site_w * $um)}]
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 4.0}]
add_pdn_connect -grid grid -layers {met1 met4}
pdngen
stage pdn

# ---- placement --------------------------------------------------------
# Cells first (ports ignored), then the ports next to the cells they feed,
# then the cells again: ports placed before any cell sit anywhere on the
# outline and pull long wires across the block.
global_placement -skip_io -density $density
# A block with many ports (add48: ~500, one adder pin each) needs them closer
# than place_pins' default spacing to fit its outline.
set pin_tracks [env_or OVIS_PIN_TRACKS ""]
if {$pin_tracks ne ""} {
    place_pins -hor_layers met3 -ver_layers met2 -min_distance $pin_tracks -min_distance_in_tracks
} else {
    place_pins -hor_layers met3 -ver_layers met2
}
global_placement -density $density
# Ports placed again for where their cells ended up: a port on one adder pin
# (14 fF) has ~11 fF left for its wire under the spec's max_capacitance.
# OVIS_REPIN rounds: ports again, and (from the second round) the cells again;
# OVIS_PIN_ANNEAL: by place_pins' annealing (on add48 its ports' worst wire
# was shorter than by the default matching: 0 nets past the limit against 2).
for {set r 0} {$r < [env_or OVIS_REPIN 0]} {incr r} {
    if {$r > 0} { global_placement -density $density }
    set extra [expr {[env_or OVIS_PIN_ANNEAL 0] ? "-annealing" : ""}]
    if {$pin_tracks ne ""} {
        place_pins -hor_layers met3 -ver_layers met2 -min_distance $pin_tracks -min_distance_in_tracks {*}$extra
    } else {
        place_pins -hor_layers met3 -ver_layers met2 {*}$extra
    }
}
detailed_placement
filler_placement $fill
# Fillers come after the first global_connect: connect their rails too,
# else write_verilog leaves them as `ovis_fill_1 FILLER_x ();`.
global_connect
check_placement -verbose
stage place

# ---- routing ----------------------------------------------------------
set_routing_layers -signal met1-met3
global_route
stage global_route
set_thread_count $threads
# The router's met1-met2 via: it logs the defaults it took (DRT-0167), the caller checks.
if {$default_via ne ""} { detailed_route_set_default_via $default_via }
detailed_route -output_drc [file rootname $::env(OVIS_DEF)].drc.rpt
stage detailed_route

write_def $::env(OVIS_DEF)
# Keeps taps, fillers and power pins: the LVS reference.
write_verilog -include_pwr_gnd $::env(OVIS_PWR_V)
stage write
puts "OVIS_DONE"
exit
