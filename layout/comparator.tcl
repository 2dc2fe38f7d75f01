# Comparator layout

# Coordinates are in um from the mirror axis of the input pair and the latch.
# The P side (PAIR_P, DRAIN_P, LATCH_P, SET) is drawn at negative x.
set axis 7.0
set output build/layout/comparator.gds

source [file join [file dirname [info script]] draw.tcl]
set origin_x $axis

# Place a generated device with its channel centre at (x, y)
# orient 0, 90, 180 and 270 put the one gate contact above, right, below and left.
proc device {kind w l orient x y} {
    global axis
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
        w $w l $l nf 1 guard 0 botc 0]
    load $cell
    box values -100000 -100000 100000 100000
    select area ndiffc,pdiffc
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    switch $orient {
        0 {set dx $cx; set dy $cy}
        90 {set dx $cy; set dy [expr {-$cx}]}
        180 {set dx [expr {-$cx}]; set dy [expr {-$cy}]}
        270 {set dx [expr {-$cy}]; set dy $cx}
    }
    load comparator_parts
    getcell $cell $orient child 0 0 parent \
        [expr {round(200 * ($x + $axis) - $dx)}] [expr {round(200 * $y - $dy)}]
}

# Paint a supply rail with its taps
proc rail {kind y x1 x2 tap1 tap2} {
    rect m1 $x1 $y $x2 [expr {$y + 0.5}]
    if {$kind eq "VSS"} {
        rect psubdiff $tap1 [expr {$y + 0.03}] $tap2 [expr {$y + 0.47}]
        rect psc [expr {$tap1 + 0.2}] [expr {$y + 0.165}] [expr {$tap2 - 0.2}] [expr {$y + 0.335}]
    } else {
        rect nsubdiff $tap1 [expr {$y + 0.03}] $tap2 [expr {$y + 0.47}]
        rect nsc [expr {$tap1 + 0.2}] [expr {$y + 0.165}] [expr {$tap2 - 0.2}] [expr {$y + 0.335}]
    }
    rect li [expr {$tap1 + 0.12}] [expr {$y + 0.165}] [expr {$tap2 - 0.12}] [expr {$y + 0.335}]
    rect mcon [expr {$tap1 + 0.2}] [expr {$y + 0.165}] [expr {$tap2 - 0.2}] [expr {$y + 0.335}]
}

load comparator_parts

# Set the rows and the cell edges
set left -7.7
set right 12.8
set pair 4.4
set cascode 9.8
set latch 11.0
set pullup 13.1
set gate_p 15.0
set gate_n 17.4
set done_n 19.3
set done_p 22.25

# Draw the supply rails
# VSS runs at 0, 8.5 and 18.1, VDD at 13.8 and 22.9, joined by metal2
# spines at the left edge.
rail VSS 0.0 $left $right -6.7 12.6
rail VSS 8.5 $left $right -6.7 12.6
rail VDD 13.8 $left $right -6.7 6.7
rail VSS 18.1 $left $right -6.7 9.2
rail VDD 22.9 $left $right -4.6 9.0
rect nwell -7.4 12.3 7.4 15.75
rect nwell -4.8 20.9 9.2 23.6
vline m2 -7.4 8.75 18.35 0.2
via1 -7.4 8.75
via1 -7.4 18.35
vline m2 -6.25 14.05 23.15 0.2
via1 -6.25 14.05
via1 -6.25 23.15

# Run the input and pair tracks on metal2 between VSS shields
# INP and INN run the full row with a shield on each side, and PAIR_P and
# PAIR_N each have TAIL on one side and a shield on the other.
foreach y {0.35 1.45 2.55 5.9 8.1} {
    hline m2 $y -6.6 9.15 0.2
    via1 -6.45 $y
    via1 9.0 $y
}
vline m1 -6.45 0.0 8.5 0.23
vline m1 9.0 0.0 8.5 0.23
hline m2 0.9 -6.1 7.9 0.2
hline m2 2.0 -6.1 7.9 0.2
hline m2 6.45 -6.45 7.9 0.2
hline m2 7.0 -6.45 10.2 0.2
hline m2 7.55 -6.45 7.9 0.2

# Place the input pair fingers: D N N P N N D D
# The INP finger sits on the axis, which is also the centroid of the four
# INN fingers, and is 2.0 um wide against 1.8 um for the others. The
# dummies fill the PAIR_P side, gate on VSS. Every finger has its source on
# the left and its drain on the right, and every column reaches the top pair
# track, so PAIR_P and PAIR_N cross the same tracks.
foreach i {1 2 3 4 5 6 7 8} role {D N N P N N D D} {
    set x [expr {($i - 4) * 1.8}]
    device nfet_01v8 [expr {$role eq "P" ? 2.0 : 1.8}] 0.8 180 $x $pair
    vline m1 [expr {$x - 0.545}] $pair 7.71 0.23
    vline m1 [expr {$x + 0.545}] $pair 7.71 0.23
    via1 [expr {$x - 0.545}] 7.0
    switch $role {
        N {set drain 6.45; set gate 2.0}
        P {set drain 7.55; set gate 0.9}
        D {set drain 7.55; set gate 2.55}
    }
    via1 [expr {$x + 0.545}] $drain
    vline m1 $x [expr {$gate - 0.16}] 3.225 0.23
    via1 $x $gate
}

# Give the last drain a TAIL column beside it, as every other drain has
vline m1 8.455 $pair 7.71 0.23
via1 8.455 7.0

# Bring PAIR_P and PAIR_N up to the cascodes on metal3
# Both legs span both pair tracks, so they are alike in length and crossings.
foreach x {-1.0 1.0} track {7.55 6.45} {
    vline m3 $x 6.2 9.83 0.3
    via2 $x $track
    via1 $x [expr {$cascode - 0.22}]
    via2 $x [expr {$cascode - 0.22}]
}

# Draw the latch, mirrored about the axis
# Latch devices face their gates to the axis, the reset devices and the
# latch node inverters face theirs away from it.
foreach side {-1 1} {
    set toward [expr {$side < 0 ? 90 : 270}]
    set away [expr {$side < 0 ? 270 : 90}]
    device nfet_01v8_lvt 0.42 0.15 $toward [expr {$side * 1.0}] $cascode
    device nfet_01v8_lvt 0.42 0.15 $toward [expr {$side * 1.0}] $latch
    device pfet_01v8 0.42 0.15 $toward [expr {$side * 1.0}] $pullup
    device pfet_01v8 0.42 0.15 $away [expr {$side * 2.1}] $pullup
    device pfet_01v8 0.42 0.15 $away [expr {$side * 3.5}] $pullup
    device nfet_01v8 0.42 0.15 $away [expr {$side * 4.9}] $latch
    device pfet_01v8 0.42 0.15 $away [expr {$side * 4.9}] $pullup
    device pfet_01v8 0.42 0.15 $away [expr {$side * 6.3}] $pullup

    # Join DRAIN to its reset device
    rect m1 [expr {$side * 0.79}] 10.005 [expr {$side * 1.21}] 10.895
    hline m1 10.4 [expr {$side * 1.0}] [expr {$side * 3.5}]
    vline m1 [expr {$side * 3.5}] 10.33 12.88

    # Join LATCH to its reset device
    rect m1 [expr {$side * 0.79}] 11.105 [expr {$side * 1.21}] 12.995
    rect m1 [expr {$side * 1.0}] 12.765 [expr {$side * 2.31}] 12.995

    # Join the latch gates
    vline m1 [expr {$side * 0.47}] $latch $pullup

    # Tie the pull-ups to VDD and the inverter to VSS
    foreach x {1.0 2.1 3.5 6.3} {
        rect m1 [expr {$side * ($x - 0.21)}] 13.205 [expr {$side * ($x + 0.21)}] 13.8
    }
    rect m1 [expr {$side * 4.69}] 9.0 [expr {$side * 5.11}] 10.895

    # Draw the inverter output and input
    rect m1 [expr {$side * 4.69}] 11.105 [expr {$side * 5.11}] 12.995
    vline m1 [expr {$side * 5.43}] $latch $pullup

    # Take the inverter's source up to the switched supply
    via1 [expr {$side * 4.9}] 13.5

    # Run CLK_D to the three reset gates
    hline m2 $pullup [expr {$side * 2.63}] [expr {$side * 6.83}] 0.2
    via1 [expr {$side * 2.63}] $pullup
    via1 [expr {$side * 4.03}] $pullup
    via1 [expr {$side * 6.83}] $pullup
    via2 [expr {$side * 4.03}] $pullup
    vline m3 [expr {$side * 4.03}] $pullup 14.2 0.3

    # Take SET or CLEAR up on metal3
    via1 [expr {$side * 4.9}] 12.3
    via2 [expr {$side * 4.9}] 12.3
    vline m3 [expr {$side * 4.9}] 12.3 20.35 0.3

    # Bring PAIR up to its reset device on metal4
    # Both legs span both pair tracks, as the cascode legs do.
    set x [expr {$side * 6.0}]
    set track [expr {$side < 0 ? 7.55 : 6.45}]
    vline m4 $x 6.2 12.35 0.3
    via2 $x $track
    via3 $x $track
    vline m1 [expr {$side * 6.3}] 12.35 12.88 0.23
    hline m1 12.35 $x [expr {$side * 6.3}] 0.32
    via1 $x 12.35
    via2 $x 12.35
    via3 $x 12.35

    # Shield the leg on its outer side
    # Otherwise the CLK_D wiring on the right couples to PAIR_N alone.
    set shield [expr {$side * 6.75}]
    vline m4 $shield 6.0 12.7 0.3
    via1 $shield 8.75
    via2 $shield 8.75
    via3 $shield 8.75
}

# Tie both cascode gates to VDD along the axis
rect m1 -0.63 9.685 0.63 9.915
vline m1 0 9.685 13.8

# Cross-couple the latch
# Each latch node crosses the axis on metal2 over the same length, LATCH_N
# at 11.8 and LATCH_P at 12.3, and each reaches its inverter at 11.8. This
# way round the two nodes carry the same extracted capacitance within
# 0.02 fF, because the crossing nearer the pull-ups picks up more.
hline m2 11.8 5.43 -0.47 0.2
via1 5.43 11.8
via1 1.0 11.8
via1 -0.47 11.8
hline m2 11.8 -1.0 -5.43 0.2
via1 -1.0 11.8
via1 -5.43 11.8
hline m2 12.3 0.47 -1.0 0.2
via1 -1.0 12.3
via1 0.47 12.3

# Place the inverters' supply switch right of the latch
# The switched supply runs at 14.6, over the VDD rail. Just above the
# pull-ups it coupled 0.05 fF more to LATCH_P, through that node's
# crossing, than to LATCH_N.
rect nwell 7.4 12.3 9.9 14.3
device pfet_01v8_hvt 0.84 0.15 90 8.3 13.05
rect m1 7.88 13.155 8.72 13.8
via1 8.3 12.83
vline m2 8.3 12.83 14.6 0.2
hline m2 14.6 -4.9 8.3 0.2
vline m2 -4.9 13.5 14.6 0.2
vline m2 4.9 13.5 14.6 0.2

# Bring CLK_B down from the clock inverters
via1 7.7 20.9
hline m2 20.9 7.7 9.5 0.2
vline m2 9.5 13.05 20.9 0.2
via1 9.5 13.05
hline m1 13.05 9.0 9.5 0.23

# Run CLK_D over the VDD rail
hline m3 14.05 -4.18 4.18 0.3
via3 4.03 14.05
hline m4 14.05 4.03 9.0 0.3

# Draw the gated NANDs and the output latch, mirrored about the axis
# Columns from the outside in: CLK, SET, SET_B, Q_B (CLEAR, CLEAR_B and Q on
# the N side). The p row sits on the VDD rail and the n row under VSS.
foreach side {-1 1} {
    foreach x {0.9 2.5 4.1 5.7} length {0.5 0.5 0.15 0.15} {
        device pfet_01v8 0.42 $length 0 [expr {$side * $x}] $gate_p
        device nfet_01v8 0.42 0.15 180 [expr {$side * $x}] $gate_n
        vline m1 [expr {$side * $x}] 15.53 16.915
    }

    # Tie the supplies
    foreach x {5.92 0.68} {
        rect m1 [expr {$side * ($x - 0.115)}] 17.19 [expr {$side * ($x + 0.115)}] 18.1
    }
    foreach x {5.92 3.88 2.895 0.505} {
        rect m1 [expr {$side * ($x - 0.115)}] 14.3 [expr {$side * ($x + 0.115)}] 15.21
    }

    # Join the series nfets
    rect m1 [expr {$side * 4.205}] 17.19 [expr {$side * 5.595}] 17.61
    rect m1 [expr {$side * 1.005}] 17.19 [expr {$side * 2.395}] 17.61

    # Gate SET with CLK into SET_B
    rect m1 [expr {$side * 4.205}] 14.79 [expr {$side * 5.595}] 15.21
    vline m1 [expr {$side * 4.9}] $gate_p 16.11
    via1 [expr {$side * 4.9}] 15.95
    rect m1 [expr {$side * 3.48}] 17.19 [expr {$side * 3.995}] 17.61
    vline m1 [expr {$side * 3.55}] 15.79 $gate_n
    via1 [expr {$side * 3.55}] 15.95
    hline m2 15.95 [expr {$side * 4.9}] [expr {$side * 2.5}] 0.2
    via1 [expr {$side * 2.5}] 15.95

    # Take Q from both rows to the metal2 track at 16.5
    rect m1 [expr {$side * 1.18}] 14.79 [expr {$side * 2.22}] 15.21
    rect m1 [expr {$side * 2.605}] 17.19 [expr {$side * 3.12}] 17.61
    vline m1 [expr {$side * 3.05}] 16.34 $gate_n
    via1 [expr {$side * 3.05}] 16.5
    vline m1 [expr {$side * 1.7}] $gate_p 16.66
    via1 [expr {$side * 1.7}] 16.5
    hline m2 16.5 [expr {$side * 3.05}] [expr {$side * 1.7}] 0.2

    # Bring SET or CLEAR down from its metal3 leg
    hline m3 16.5 [expr {$side * 4.9}] [expr {$side * 4.1}] 0.3
    via2 [expr {$side * 4.1}] 16.5
    via1 [expr {$side * 4.1}] 16.5

    # Bring CLK down from metal4
    via1 [expr {$side * 5.7}] 16.2
    via2 [expr {$side * 5.7}] 16.2
    via3 [expr {$side * 5.7}] 16.2
}

# Cross-couple the output latch
# Q crosses on the track at 16.5 and Q_B on the one at 15.95.
hline m2 16.5 -1.7 0.9 0.2
via1 0.9 16.5
via1 1.7 15.95
hline m2 15.95 1.7 -0.9 0.2
via1 -0.9 15.95

# Run CLK on metal4 to both NANDs and up to the port
hline m4 16.2 -5.7 5.9 0.3
vline m4 5.9 16.2 23.4 0.3

# Draw the DONE gate and the clock inverters
# DONE columns: CLEAR_B, SET, Q, Q_B, CLEAR, SET_B. Each half of the n row
# is a stack of three from RUN at the axis to VSS at the outer column, and
# the n row sits on the VSS rail.
foreach x {-4.0 -2.4 -0.8 0.8 2.4 4.0 5.9} {
    device nfet_01v8 0.42 0.15 0 $x $done_n
    device pfet_01v8 0.42 0.15 180 $x $done_p
    vline m1 $x 19.785 21.72
}
device nfet_01v8 0.42 1 0 7.7 $done_n
device pfet_01v8 0.42 1 180 7.7 $done_p
vline m1 7.7 19.785 21.72

# Tie the supplies
foreach x {-4.22 4.22 5.68} {
    rect m1 [expr {$x - 0.115}] 18.6 [expr {$x + 0.115}] 19.51
}
foreach x {-4.22 -1.6 5.68} {
    rect m1 [expr {$x - 0.115}] 22.04 [expr {$x + 0.115}] 22.9
}
rect m1 6.94 18.6 7.17 19.51
rect m1 6.94 22.04 7.17 22.9

# Join the series nfets and the parallel pfets
foreach side {-1 1} {
    foreach y {19.09 22.04} {
        rect m1 [expr {$side * 0.905}] $y [expr {$side * 2.295}] [expr {$y + 0.42}]
        rect m1 [expr {$side * 2.505}] $y [expr {$side * 3.895}] [expr {$y + 0.42}]
    }
}
rect m1 -0.695 19.09 0.695 19.51
rect m1 -0.695 22.04 0.695 22.46

# Join DONE_X over the p row on metal2
foreach x {-3.2 0 3.2} {
    via1 $x $done_p
}
hline m2 $done_p -3.2 3.2 0.2

# Collect RUN and take it down to the tail stack on metal2
vline m1 0.25 $done_n 21.45
vline m1 1.6 21.45 $done_p
rect m1 4.105 22.04 4.62 22.46
vline m1 4.55 21.45 $done_p
foreach x {0.25 1.6 4.55} {
    via1 $x 21.45
}
hline m2 21.45 0.25 12.0 0.2
vline m2 12.0 2.6 21.55 0.2
hline m2 2.7 11.0 12.0 0.2

# Bring Q and Q_B up from the output latch
vline m2 -1.7 16.5 20.2 0.2
hline m2 20.2 -1.7 -0.8 0.4
via1 -0.8 20.2
vline m2 1.7 16.5 20.2 0.2
hline m2 20.2 1.7 0.8 0.4
via1 0.8 20.2
via2 -1.4 20.2
vline m3 -1.4 20.2 23.4 0.3

# Bring SET and CLEAR in from their metal3 legs
foreach side {-1 1} {
    hline m3 20.2 [expr {$side * 4.9}] [expr {$side * 2.4}] 0.3
    via2 [expr {$side * 2.4}] 20.2
    via1 [expr {$side * 2.4}] 20.2
}

# Cross SET_B and CLEAR_B over to the far stacks
# Each rises on metal3, runs the near half on the lower metal4 track and
# the far half on the upper one, and goes down its column on metal4, so
# the two routes mirror each other except where SET_B jumps the crossing
# on metal3.
set lower 17.0
set upper 17.7
foreach side {-1 1} {
    set from [expr {$side * 3.0}]
    set to [expr {-$side * 4.0}]
    via2 $from 15.95
    vline m3 $from 15.95 $lower 0.3
    via3 $from $lower
    vline m4 $to [expr {$upper - 0.15}] 20.95 0.3
    via3 $to 20.95
    via2 $to 20.95
    via1 $to 20.95
}
hline m4 $lower -3.0 -0.7 0.3
via3 -0.7 $lower
vline m3 -0.7 $lower [expr {$upper + 0.15}] 0.3
hline m3 $upper -0.7 0.7 0.3
via3 0.7 $upper
hline m4 $upper 0.7 4.0 0.3
hline m4 $lower 3.0 0 0.3
vline m4 0 [expr {$lower - 0.15}] [expr {$upper + 0.15}] 0.3
hline m4 $upper 0 -4.0 0.3

# Invert CLK twice into CLK_D
rect m1 6.005 19.09 6.52 19.51
rect m1 6.005 22.04 6.52 22.46
vline m1 6.45 $done_n $done_p
hline m1 20.75 6.45 7.7
via1 5.9 20.2
via2 5.9 20.2
via3 5.9 20.2
rect m1 8.23 19.09 9.07 19.51
rect m1 8.23 22.04 9.07 22.46
vline m1 9.0 $done_n $done_p
via1 9.0 20.2
via2 9.0 20.2
via3 9.0 20.2
vline m4 9.0 13.9 20.2 0.3

# Place the delay capacitor, top plate on the right
# It sits between the rails beside the output latch, clear of the PAIR_N
# leg. Other metal3 keeps 1.2 um from the bottom plate.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3 l 3]
load comparator_parts
getcell $unit 180 child 0 0 parent [expr {round(200 * (9.3 + $axis))}] [expr {round(200 * 16.25)}]
rect m3 6.6 17.9 7.4 18.6
via2 7.0 18.35
via1 7.0 18.35

# Draw the tail stack: mirror, clocked switch, run switch
# Its gates face away from the pair, and CLK_D comes down on metal4. The
# mirror is three times the bench's reference, 1.26 um wide.
device nfet_01v8 1.26 2 90 10.2 5.855
device nfet_01v8 0.84 0.15 90 10.2 3.9
device nfet_01v8 0.84 0.15 90 10.2 2.7
via1 10.2 7.0
rect m1 9.99 4.005 10.41 4.825
rect m1 9.78 2.805 10.62 3.795
rect m1 9.78 0.5 10.62 2.595
rect m1 10.57 5.74 $right 5.97
vline m4 11.0 3.9 15.5 0.3
via1 11.0 3.9
via2 11.0 3.9
via3 11.0 3.9
via1 11.0 2.7

# Label the ports and the probed nodes
pin VDD m1 -6.0 13.8 -5.0 14.3
pin VSS m1 -6.0 0.0 -5.0 0.5
pin INP m2 -6.1 0.8 -5.6 1.0
pin INN m2 -6.1 1.9 -5.6 2.1
pin CLK m4 5.75 23.0 6.05 23.4
pin VBN m1 12.3 5.74 $right 5.97
pin Q m3 -1.55 23.0 -1.25 23.4
pin TAIL m2 6.0 6.9 6.5 7.1 0
pin PAIR_P m2 -6.1 7.45 -5.6 7.65 0
pin PAIR_N m2 -6.1 6.35 -5.6 6.55 0
pin DRAIN_P m1 -2.6 10.33 -2.0 10.47 0
pin DRAIN_N m1 2.0 10.33 2.6 10.47 0
pin LATCH_P m1 -1.21 11.4 -0.79 11.6 0
pin LATCH_N m1 0.79 11.4 1.21 11.6 0
pin SET m3 -5.05 14.6 -4.75 15.0 0
pin CLEAR m3 4.75 14.6 5.05 15.0 0
pin Q_B m2 1.6 18.0 1.8 18.4 0
pin RUN m2 10.0 21.35 10.5 21.55 0
pin CLK_D m3 -0.5 13.9 0.5 14.2 0
pin VDD_SWITCHED m2 -0.5 14.5 0.5 14.7 0

# Flatten and write the GDS
flatten comparator
load comparator
file mkdir [file dirname $output]
gds write $output
puts "comparator: wrote $output"
quit -noprompt
