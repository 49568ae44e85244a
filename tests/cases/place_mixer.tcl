# Places one mixer in a small die and lists its pins and their access points, for tests/test_lef_openroad.py.
# Run by openroad -no_init -exit, with TECH_LEF, MACRO_LEF and NETLIST in the environment.
read_lef $env(TECH_LEF)
read_lef $env(MACRO_LEF)
read_verilog $env(NETLIST)
link_design place_mixer

set block [ord::get_db_block]
set master [[$block findInst u_mixer] getMaster]
foreach mterm [$master getMTerms] {
    puts "mixer-pin [$mterm getName] [$mterm getIoType] [$mterm getSigType]"
}

# pin access passes over power and ground pins, so they are asked for as signal pins
foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] in {POWER GROUND}} {
        $mterm setSigType SIGNAL
    }
}

$block setDieArea [odb::new_Rect 0 0 240000 460000]
make_tracks
place_inst -name u_mixer -location {20 20} -status FIRM
pin_access
foreach point [$block getAccessPoints] {
    puts "mixer-access [[[$point getMPin] getMTerm] getName] [[$point getLayer] getName]"
}
puts "mixer-end"
