# Writes the LEF of one cell from its GDS: pins on the labelled metal only, every other shape an obstruction.
# Run by make lef, with GDS, CELL, LEF and PINS (name, class and use of every port, as Magic spells them) in the
# environment.
gds readonly true
gds read $env(GDS)
load $env(CELL)
select top cell
port makeall

# direction and use of every pin, each read back because Magic only warns about an unknown name or type
set given {}
foreach {name class use} $env(PINS) {
    if {[port $name exists] ne "1"} {
        puts stderr "$env(CELL) has no port $name"
        exit 1
    }
    port $name class $class
    port $name use $use
    if {[port $name class] ne $class || [port $name use] ne $use} {
        puts stderr "port $name of $env(CELL) reads back as [port $name class] [port $name use], not $class $use"
        exit 1
    }
    lappend given $name
}
for {set index [port first]} {$index <= [port last]} {incr index} {
    set name [port $index name]
    if {$name ne "" && $name ni $given} {
        puts stderr "port $name of $env(CELL) has no class and use in PINS"
        exit 1
    }
}

lef write $env(LEF) -pinonly
quit -noprompt
