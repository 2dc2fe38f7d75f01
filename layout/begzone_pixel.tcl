# Pixel layout

# Coordinates are in um. The two memories share the VSS rail at y 0 to 0.5,
# the min memory mirrored about y = 0.25, and the comparators sit to their
# right, mirrored about the same line.
set output build/layout/begzone_pixel.gds

source [file join [file dirname [info script]] draw.tcl]
set wire_width 0.2
set pins_painted 1

# Place a leaf with its origin at x y, upright or upside down
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# Read the drawn leaves
# Read-only cells are written back exactly as their own scripts drew them.
gds readonly true
foreach leaf {frontend sc_memory comparator} {
    gds read build/layout/$leaf.gds
}
load begzone_pixel

# Set the leaf origins
# The comparators stand 0.3 um apart across the axis, because the shield
# vias beside their VSS rails would clash if the rails were shared.
set comparator_x 67.2
set comparator_max 0.4
set comparator_min 0.1
set frontend_y 4.1

# Place the leaves
place sc_memory 0 0
place sc_memory 0 0.5 v
place frontend 0 $frontend_y
place comparator $comparator_x $comparator_max
place comparator $comparator_x $comparator_min v

# Join the VSS rails across the channel
rect m1 61.0 -0.4 66.6 0.9

# Tie the frontend rail and the control shields to the shared rail
foreach x {5.2 11.2} {
    vline m1 $x -2.3 [expr {$frontend_y + 0.3}] 0.4
    foreach y {1.5 2.5 3.5 -1.0 -2.0} {
        via1 $x $y
    }
}

# Run VDD from the frontend to the max memory, below C1's top-plate bus
rect m1 13.4 9.0 13.8 [expr {$frontend_y + 5.83}]
hline m1 9.0 13.4 32.9 0.46
rect m1 32.5 9.0 32.9 10.5
rect m1 32.5 10.0 34.0 10.5

# Run VDD from each memory to its comparator
foreach side {1 -1} {
    set memory [expr {0.25 + $side * 10.0}]
    set comparator [expr {0.25 + $side * 14.2}]
    hline m1 $memory 61.0 64.7 0.5
    vline m1 64.45 $memory $comparator 0.5
    hline m1 $comparator 64.2 66.6 0.5
}

# Join the two comparators' VDD on the right
foreach y {14.45 -13.95} {
    hline m1 $y 86.9 88.75 0.5
    via1 88.5 $y
    via2 88.5 $y
}
vline m3 88.5 -13.95 14.45 0.3

# Bring VP from the frontend to both sample gates
# VP drops to y = 4.6 before it reaches the memory, 5 um below C1's top-plate
# bus, and joins the two memories 1.2 um left of the sample gates, clear of
# TOP. VP falls by about 0.7 V once BUFFER_ON falls, and any coupling to C1
# would carry part of that into the update.
set y [expr {$frontend_y + 4.065}]
via1 4.0 $y
via2 4.0 $y
hline m3 $y 4.0 15.15 0.3
vline m3 15.0 4.45 [expr {$y + 0.15}] 0.3
hline m3 4.6 14.85 48.8 0.3
hline m3 -4.1 47.45 48.8 0.3
vline m3 47.6 -4.25 4.75 0.3
foreach y {4.6 -4.1} {
    via1 48.8 $y
    via2 48.8 $y
}

# Bring VP along the axis to both comparators
# VP enters INP of the max comparator and INN of the min one.
hline m3 0.25 47.6 61.6 0.3
vline m3 61.6 -1.9 1.3 0.3
foreach y {1.3 -1.9} {
    via2 61.6 $y
    hline m2 $y 61.6 68.2
}

# Take each bound down its memory's right edge to its comparator
# The bounds stay on metal4 in the channel and reach metal2 only beside the
# comparator inputs, clear of every UPDATE, SAMPLE and COMPARE wire.
vline m4 62.5 2.4 8.6 0.4
vline m4 62.5 -8.1 -0.8 0.4
foreach y {2.4 -0.8} {
    via3 62.5 $y
    via2 62.5 $y
    hline m2 $y 62.5 68.2
}

# Carry the comparators' input shields out into the channel
foreach y {0.75 1.85 2.95 -0.25 -1.35 -2.45} {
    hline m2 $y 63.0 67.7
}

# Join the memories' VMID on metal4
foreach y {7.0 -6.5} {
    via1 55.4 $y
    via2 55.4 $y
    via3 55.4 $y
}
vline m4 55.4 -6.5 7.0 0.4

# Run the memory controls in from the left edge
# The controls run 1 um apart with a VSS shield between each pair, and UPDATE
# and HOLD step onto the memory's 0.5 um pitch only in the last 2 um. At that
# pitch all the way, UPDATE had 2.8 fF to each of SAMPLE and HOLD, and both
# must stay still while the bound is being updated. SAMPLE and HOLD cross the
# axis on metal3 to reach both memories.
foreach side {1 -1} {
    set sample [expr {0.25 + $side * 0.75}]
    set update [expr {0.25 + $side * 1.25}]
    set hold [expr {0.25 + $side * 1.75}]
    set update_far [expr {0.25 + $side * 1.75}]
    set hold_far [expr {0.25 + $side * 2.75}]
    hline m2 $sample 0 33.7
    hline m2 $update_far 0 31.6
    vline m2 31.5 [expr {min($update, $update_far) - 0.1}] [expr {max($update, $update_far) + 0.1}]
    hline m2 $update 31.4 33.7
    hline m2 $hold_far 0 32.6
    vline m2 32.5 [expr {min($hold, $hold_far) - 0.1}] [expr {max($hold, $hold_far) + 0.1}]
    hline m2 $hold 32.4 33.7
    foreach shield {1.25 2.25} {
        hline m2 [expr {0.25 + $side * $shield}] 0.6 30.8
    }
}
hline m2 3.5 0.6 30.8
foreach x {3.0 4.2} top {1.0 3.0} bottom {-0.5 -2.5} {
    via2 $x $top
    via2 $x $bottom
    vline m3 $x $bottom $top 0.3
}

# Bring VBP and BUFFER_ON out to the left edge
vline m2 6.75 3.9 [expr {$frontend_y + 0.2}] 0.26
hline m2 4.0 0 6.88
via1 13.3 [expr {$frontend_y + 1.415}]
vline m2 13.3 [expr {$frontend_y + 1.415}] 10.5
hline m2 10.4 0 13.4

# Join both comparators' VBN on the right
foreach y {6.255 -5.755} {
    hline m1 $y 86.9 88.0 0.23
    via1 87.7 $y
}
vline m2 87.7 -5.755 6.255

# Run COMPARE round the right of both comparators
hline m4 23.65 79.95 89.45 0.3
hline m4 -23.15 79.95 89.45 0.3
vline m4 89.3 -23.3 23.8 0.3

# Label the ports
pin VDD m3 88.35 -0.2 88.65 0.2
pin VSS m1 62.0 -0.4 63.0 0.9
pin PD m1 1.885 [expr {$frontend_y + 2.0}] 2.115 [expr {$frontend_y + 2.4}]
pin VBP m2 0 3.9 0.4 4.1
pin VBN m2 87.6 0 87.8 0.4
pin VRST m2 0 [expr {$frontend_y + 1.095}] 0.4 [expr {$frontend_y + 1.355}]
pin VMID m4 55.2 0.0 55.6 0.5
pin PD_RESET m2 0 [expr {$frontend_y + 0.61}] 0.4 [expr {$frontend_y + 0.87}]
pin BUFFER_ON m2 0 10.3 0.4 10.5
pin SAMPLE m2 0 0.9 0.4 1.1
pin COMPARE m4 89.15 0 89.45 0.4
pin UPDATE_MAX m2 0 1.9 0.4 2.1
pin UPDATE_MIN m2 0 -1.6 0.4 -1.4
pin HOLD m2 0 2.9 0.4 3.1
pin Q_MAX m3 72.65 23.4 72.95 23.8
pin Q_MIN m3 72.65 -23.3 72.95 -22.9

# Label the probed nets
pin VP m3 50.0 0.1 50.6 0.4 0
pin VMAX m4 62.3 4.0 62.7 4.6 0
pin VMIN m4 62.3 -4.1 62.7 -3.5 0

# Write the GDS
file mkdir [file dirname $output]
gds write $output
puts "begzone_pixel: wrote $output"
quit -noprompt
