# sc_memory layout

# Coordinates are in um. Devices come from the kit's generators, turned so
# that source and drain face up and down and the gate contact faces left.
source [file join [file dirname [info script]] draw.tcl]

# Place a generated device with its channel centre at (x, y)
proc device {kind l x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
        w 0.42 l $l nf 1 guard 0 botc 0]
    load sc_memory
    set shift [expr {[string match p* $kind] ? 0.18 : 0.155}]
    getcell $cell 270 child 0 0 parent \
        [expr {round(200 * ($x - $shift))}] [expr {round(200 * $y)}]
}

# Give a pad centre's offset from the channel centre, by gate length
proc pad {l} {
    return [expr {$l > 0.3 ? 0.395 : 0.22}]
}

load sc_memory

# Set the rows, columns and tracks
set yn 3.6
set yp 8.2
set rail_vss 0.25
set rail_vdd 10.25
array set track {
    SAMPLE 1.0 UPDATE 1.5 HOLD 2.0 OUTER 2.5
    MID 4.6 TOP 5.1 OUTER_B 5.6 HOLD_B 6.1
    SAMPLE_B 9.0 UPDATE_B 7.0
}
for {set i 1} {$i <= 10} {incr i} {
    set cx($i) [expr {32.0 + 2.8 * $i}]
}

# Move the UPDATE inverter left to make room for the update dummy
set cx(9) 56.6
set dummy 58.35

# Draw one column: an n device under a p device
proc column {x nkind nl pkind pl} {
    global yn yp
    device $nkind $nl $x $yn
    device $pkind $pl $x $yp
}

# Join both gates of an inverter and reach its input track
proc gates {x y} {
    global yn yp
    vline m1 [expr {$x - 0.53}] [expr {min($y, $yn) - 0.16}] \
        [expr {max($y, $yp) + 0.07}]
    via1 [expr {$x - 0.53}] $y
}

# Run one gate from its pad at yg to a track at y
proc gate {x yg y {via 1}} {
    vline m1 [expr {$x - 0.53}] [expr {min($y, $yg) - 0.16}] \
        [expr {max($y, $yg) + 0.07}]
    if {$via} {via1 [expr {$x - 0.53}] $y}
}

# Tie the n device's lower terminal to VSS and the p device's upper one to VDD
proc rails {x nl pl} {
    global yn yp rail_vss rail_vdd
    vline m1 $x $rail_vss [expr {$yn - [pad $nl]}]
    vline m1 $x [expr {$yp + [pad $pl]}] $rail_vdd
}

# Join the terminals that face each other across the gap
proc middle {x nl pl} {
    global yn yp
    vline m1 $x [expr {$yn + [pad $nl]}] [expr {$yp - [pad $pl]}]
}

# Join the outer terminals of a transmission gate on its right
# The line keeps well away from the middle one to hold the coupling between
# the two sides of the gate down.
proc side {x nl pl {offset 1.0}} {
    global yn yp
    set bottom [expr {$yn - [pad $nl]}]
    set top [expr {$yp + [pad $pl]}]
    hline m1 $bottom $x [expr {$x + $offset + 0.07}]
    hline m1 $top $x [expr {$x + $offset + 0.07}]
    vline m1 [expr {$x + $offset}] [expr {$bottom - 0.07}] [expr {$top + 0.07}]
}

# Take an inverter output from the gap up to a track above the p row
proc up {x y} {
    hline m1 7.3 $x [expr {$x + 0.64}]
    vline m1 [expr {$x + 0.57}] 7.23 [expr {$y + 0.16}]
    via1 [expr {$x + 0.57}] $y
}

# Draw the supply rails and taps
rect psubdiff 0.7 0.03 61.1 0.47
rect psc 0.9 0.165 60.9 0.335
rect li 0.82 0.165 60.98 0.335
rect mcon 0.9 0.165 60.9 0.335
rect m1 0.8 0.0 61.0 0.5
rect nwell 33.6 7.2 61.4 10.8
rect nsubdiff 34.0 10.03 61.0 10.47
rect nsc 34.2 10.165 60.8 10.335
rect li 34.12 10.165 60.88 10.335
rect mcon 34.2 10.165 60.8 10.335
rect m1 33.9 10.0 61.1 10.5

# Draw the OUTER inverter
# Its pfet is off whenever the memory idles, so it is drawn long to cut its
# leakage.
column $cx(1) nfet_01v8 0.15 pfet_01v8 0.5
rails $cx(1) 0.15 0.5
middle $cx(1) 0.15 0.5
gates $cx(1) $track(OUTER_B)
hline m1 4.2 $cx(1) [expr {$cx(1) + 0.64}]
vline m1 [expr {$cx(1) + 0.57}] [expr {$track(OUTER) - 0.16}] 4.27
via1 [expr {$cx(1) + 0.57}] $track(OUTER)

# Draw the NOR of SAMPLE and UPDATE, p devices in series through NOR_STACK
column $cx(2) nfet_01v8 0.15 pfet_01v8_hvt 0.15
rails $cx(2) 0.15 0.15
gates $cx(2) $track(SAMPLE)
vline m1 $cx(2) [expr {$yn + 0.22}] [expr {$track(OUTER_B) + 0.16}]
via1 $cx(2) $track(OUTER_B)
column $cx(3) nfet_01v8 0.15 pfet_01v8_hvt 0.15
vline m1 $cx(3) $rail_vss [expr {$yn - 0.22}]
middle $cx(3) 0.15 0.15
via1 $cx(3) $track(OUTER_B)
gates $cx(3) $track(UPDATE)
set stack [expr {$cx(2) + 1.1}]
hline m1 [expr {$yp - 0.22}] $cx(2) [expr {$stack + 0.07}]
vline m1 $stack [expr {$yp - 0.29}] [expr {$yp + 0.82}]
hline m1 [expr {$yp + 0.75}] [expr {$stack - 0.07}] [expr {$cx(3) + 0.07}]
vline m1 $cx(3) [expr {$yp + 0.22}] [expr {$yp + 0.82}]

# Draw the SAMPLE and HOLD inverters
# The HOLD inverter's pfet is off whenever the memory idles, so it is long.
column $cx(4) nfet_01v8 0.15 pfet_01v8_hvt 0.15
rails $cx(4) 0.15 0.15
middle $cx(4) 0.15 0.15
up $cx(4) $track(SAMPLE_B)
gates $cx(4) $track(SAMPLE)
column $cx(5) nfet_01v8 0.15 pfet_01v8 0.5
rails $cx(5) 0.15 0.5
middle $cx(5) 0.15 0.5
via1 $cx(5) $track(HOLD_B)
gates $cx(5) $track(HOLD)

# Draw the sample gate, VP in the middle and TOP on the side
# SAMPLE_B comes from above, away from TOP, because any coupling from it
# lands on C1 just as C1 is let go.
column $cx(6) nfet_01v8 0.15 pfet_01v8 0.15
middle $cx(6) 0.15 0.15
side $cx(6) 0.15 0.15 1.5
set drop [expr {$cx(6) + 1.5}]
vline m1 $drop [expr {$yp + 0.15}] 9.16
via1 $drop $track(TOP)
via1 $drop 9.0
via2 $drop 9.0
gate $cx(6) $yn $track(SAMPLE)
gate $cx(6) $yp $track(SAMPLE_B)

# Draw the outer half, TOP to MID
column $cx(7) nfet_01v8 0.15 pfet_01v8 0.15
middle $cx(7) 0.15 0.15
side $cx(7) 0.15 0.15
via1 $cx(7) $track(TOP)
via1 [expr {$cx(7) + 1.0}] $track(MID)
gate $cx(7) $yn $track(OUTER)
gate $cx(7) $yp $track(OUTER_B)

# Draw the shunt, MID to VMID
column $cx(8) nfet_01v8 0.15 pfet_01v8 0.15
middle $cx(8) 0.15 0.15
side $cx(8) 0.15 0.15
via1 $cx(8) $track(MID)
gate $cx(8) $yn $track(HOLD)
gate $cx(8) $yp $track(HOLD_B)

# Draw the UPDATE inverter, its output over the p row to the inner p gate
# Both inner gates are fed from outside the column, so that MID sees
# UPDATE and UPDATE_B alike.
column $cx(9) nfet_01v8 0.15 pfet_01v8_hvt 0.15
rails $cx(9) 0.15 0.15
middle $cx(9) 0.15 0.15
gates $cx(9) $track(UPDATE)
via1 $cx(9) $track(UPDATE_B)
gate $cx(10) $yp $track(UPDATE_B)

# Draw the inner half, MID to BOUND
# The p+ drain on BOUND runs 0.185 um further from the gate than the
# generator draws it (ad 0.1995, pd 1.79), so that its 70 C leakage
# matches the n+ drain's.
column $cx(10) nfet_g5v0d10v5 0.5 pfet_01v8_lvt 0.5
middle $cx(10) 0.5 0.5
side $cx(10) 0.5 0.5 1.5
via1 $cx(10) $track(MID)
gate $cx(10) $yn $track(UPDATE)
rect pdiff [expr {$cx(10) - 0.21}] [expr {$yp + 0.53}] \
    [expr {$cx(10) + 0.21}] [expr {$yp + 0.725}]

# Draw the dummy switch beside the inner half, every diffusion on BOUND
# The p dummy is gated by UPDATE_B with the inner p device and gives its
# charge back to the bound alone as the switch opens. The n dummy's gate is
# held at VSS, so it only adds the n+ junctions that balance the p dummy's
# p+ junctions. Both p+ sides run 0.14 um past the generator's edge (ad
# 0.1806, pd 1.70). The extracted netlist gives each dummy the whole of
# BOUND's diffusion of its type once more as its source, and this length
# balances BOUND as extracted, the inner drains and the dummies counted.
column $dummy nfet_g5v0d10v5 0.5 pfet_01v8_lvt 0.5
foreach y [list [expr {$yp - 0.68}] [expr {$yp + 0.53}]] {
    rect pdiff [expr {$dummy - 0.21}] $y [expr {$dummy + 0.21}] [expr {$y + 0.15}]
}
set tie [expr {$dummy + 0.55}]
foreach y [list [expr {$yn - 0.395}] [expr {$yn + 0.395}] \
        [expr {$yp - 0.395}] [expr {$yp + 0.395}]] {
    hline m1 $y $dummy [expr {$tie + 0.07}]
}
gate $dummy $yp $track(UPDATE_B)
vline m1 [expr {$dummy - 0.53}] $rail_vss [expr {$yn + 0.07}]

# Join the p dummy to the inner p drain over its gate pad
vline m1 $tie [expr {$yp - 0.465}] [expr {$yp + 0.52}]
hline m1 [expr {$yp + 0.45}] [expr {$tie - 0.07}] $cx(10)

# Join the n dummy to the inner n drain below the n row on metal2
# The inner n gate line lies between, and MID's track runs just above the
# n row, so the two dummies are not tied to each other directly. The jumper
# stops short of the right edge, where the pixel runs V_P and the bounds on
# metal2.
set jump 2.7
set land [expr {$cx(10) + 0.8}]
vline m1 $tie [expr {$jump - 0.16}] [expr {$yn + 0.465}]
vline m1 $land [expr {$jump - 0.16}] [expr {$yn - 0.325}]
via1 $tie $jump
via1 $land $jump
hline m2 $jump $tie $land 0.2

# Run the gate and net tracks
hline m2 $track(SAMPLE) 33.6 [expr {$cx(6) - 0.37}] 0.2
hline m2 $track(UPDATE) 33.6 [expr {$cx(10) - 0.37}] 0.2
hline m2 $track(HOLD) 33.6 [expr {$cx(8) - 0.37}] 0.2
hline m2 $track(OUTER) [expr {$cx(1) + 0.41}] [expr {$cx(7) - 0.37}] 0.2
hline m2 $track(OUTER_B) [expr {$cx(1) - 0.69}] [expr {$cx(7) - 0.37}] 0.2
hline m2 $track(HOLD_B) [expr {$cx(5) - 0.16}] [expr {$cx(8) - 0.37}] 0.2
hline m2 $track(TOP) [expr {$cx(6) + 1.34}] [expr {$cx(7) + 0.16}] 0.2
hline m2 $track(MID) [expr {$cx(7) + 0.84}] [expr {$cx(10) + 0.16}] 0.2
hline m2 $track(SAMPLE_B) [expr {$cx(4) + 0.41}] [expr {$cx(6) - 0.37}] 0.2
hline m2 $track(UPDATE_B) [expr {$cx(9) - 0.16}] [expr {$cx(10) - 0.37}] 0.2

# Place the capacitor row: dummy, C2, C1, C2, C1, C2, dummy
# Top plates are on metal4. C2 plates join above the row and C1 plates
# below it, so BOUND and TOP never cross. A metal4 strip tied to the bottom
# plates screens each bus from the other capacitor, because coupling from
# TOP to BOUND moves the bound each time C1 samples.
set yc 15.06
set bound_bus [expr {$yc + 3.265 + 1.9}]
set top_bus 9.7
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.92 l 6.92]
load sc_memory
foreach i {0 1 2 3 4 5 6} role {dummy c2 c1 c2 c1 c2 dummy} {
    set ux [expr {8.78 * ($i + 0.5)}]
    getcell $unit child 0 0 parent [expr {round(200 * $ux)}] [expr {round(200 * $yc)}]
    set x1 [expr {$ux - 1.23}]
    set x2 [expr {$ux - 0.23}]
    switch $role {
        dummy {rect m4 [expr {$ux + 2.4}] [expr {$yc - 1.0}] [expr {$ux + 4.0}] [expr {$yc + 1.0}]}
        c2 {
            rect m4 $x1 [expr {$yc + 3.0}] $x2 $bound_bus
            rect m4 [expr {$ux - 4.0}] 10.45 [expr {$ux + 4.37}] 10.75
            rect m4 [expr {$ux + 3.89}] 10.45 [expr {$ux + 4.37}] [expr {$yc - 3.5}]
        }
        c1 {
            rect m4 $x1 $top_bus $x2 [expr {$yc - 3.0}]
            rect m4 [expr {$ux - 4.0}] [expr {$yc + 3.67}] [expr {$ux + 4.37}] [expr {$yc + 3.97}]
            rect m4 [expr {$ux + 3.89}] [expr {$yc + 3.5}] [expr {$ux + 4.37}] [expr {$yc + 3.7}]
        }
    }
}

# Bring BOUND from its bus above the row down the right end to the inner half
set right 62.5
rect m4 [expr {8.78 * 1.5 - 1.23}] [expr {$bound_bus - 0.4}] [expr {$right + 0.2}] $bound_bus
vline m4 $right [expr {$yp + 0.15}] $bound_bus 0.4
hline m1 [expr {$yp + 0.395}] $cx(10) [expr {$right + 0.16}] 0.2
via1 $right [expr {$yp + 0.395}]
via2 $right [expr {$yp + 0.395}]
via3 $right [expr {$yp + 0.395}]

# Bring TOP from its bus below the row down onto the sample gate's side line
# The via to metal3 sits 1.5 um under the row because metal3 must keep
# 1.2 um from the bottom plates.
rect m4 [expr {8.78 * 2.5 - 1.23}] $top_bus [expr {$drop + 0.25}] [expr {$top_bus + 0.4}]
via3 $drop 9.9
vline m3 $drop 9.0 9.9 0.5

# Tie the bottom plates to the VSS rail at the left end
rect m3 1.0 0.0 2.0 11.6
via1 1.5 $rail_vss
via2 1.5 $rail_vss

# Label the ports and the probed nodes
pin VDD m1 33.9 10.0 34.5 10.5
pin VSS m1 0.8 0.0 1.4 0.5
pin VP m1 [expr {$cx(6) - 0.07}] 6.5 [expr {$cx(6) + 0.07}] 6.7
pin SAMPLE m2 33.6 0.9 34.0 1.1
pin UPDATE m2 33.6 1.4 34.0 1.6
pin HOLD m2 33.6 1.9 34.0 2.1
pin VMID m1 [expr {$cx(8) + 0.93}] 6.5 [expr {$cx(8) + 1.07}] 6.7
pin BOUND m4 [expr {$right - 0.2}] [expr {$bound_bus - 0.4}] [expr {$right + 0.2}] $bound_bus
pin TOP m2 [expr {$cx(6) + 1.7}] 5.0 [expr {$cx(6) + 2.0}] 5.2 0
pin MID m2 [expr {$cx(8) + 1.3}] 4.5 [expr {$cx(8) + 1.6}] 4.7 0

# Write the GDS
file mkdir build/layout
gds write build/layout/sc_memory.gds
quit -noprompt
