# Clamp LEF abstract

set gds [lindex $argv end-1]
set lef [lindex $argv end]

# read the layout
gds read $gds
load clamp
select top cell

# declare the labelled ports
port makeall
foreach {name use class} {vdd power inout vss ground inout trim0 signal input trim1 signal input trim2 signal input trim3 signal input} {
    findlabel $name
    select area label $name
    port use $use
    port class $class
}

# write the abstract with every other shape hidden under obstructions
select top cell
lef write $lef -hide
quit -noprompt
