# Taulis LEF abstract, run by layout/lef.py

drc off
crashbackups stop

# read the layout
gds read $::env(LEF_GDS)
load $::env(LEF_CELL)
select top cell

# make every label of the top cell a port
port makeall
set names {}
for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
    set name [port $index name -quiet]
    if {$name ne ""} {
        lappend names $name
    }
}

# set each port's direction and use
array set class $::env(LEF_CLASSES)
array set use $::env(LEF_USES)
foreach name [lsort -unique $names] {
    puts "lef: port $name"
    if {[info exists class($name)]} {
        port $name class $class($name)
        port $name use $use($name)
    }
}

# Hide everything but the pins. A pin is the label's own pin shape, or the largest
# rectangle of its metal around a label that has no area.
lef write $::env(LEF_OUT) -hide
puts "lef: written"
quit -noprompt
