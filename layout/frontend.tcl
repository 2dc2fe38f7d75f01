# Frontend layout

set output build/layout/frontend.gds

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a via1 at x y, its metal stretched along dir (h or v)
proc via1 {x y dir} {
    set across [expr {$dir eq "h" ? 0.16 : 0.13}]
    set along [expr {$dir eq "h" ? 0.13 : 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
    }
}

# Label a net on metal at the centre of a rectangle
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
}

# Draw one device in its own cell and place its origin at x y
proc device {cell type x y parameters} {
    load frontend_$cell -silent
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $parameters]
    load frontend_parts -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell frontend_$cell child 0 0
}

# Set the cell outline and device centres
set width 13.5
set vss_top 0.46
set vdd_bottom 5.37
set vdd_top 5.83
set x_follow 2.0;   set y_follow 3.815
set x_reset 1.78;   set y_reset 1.07
set x_source 6.75;  set y_source 2.945
set x_enable 10.0;  set y_enable 4.735
set x_invertp 10.0; set y_invertp 3.005
set x_invertn 12.4; set y_invertn 1.07

# Place the devices, each in its own tap ring
# The reset gate is contacted below and the follower gate above PD only, so PD
# is one straight wire between them. The generator draws the reset source on PD
# 0.29 um long, exactly the schematic's junction, which sets the dark drop.
load frontend_parts -silent
device reset sky130_fd_pr__nfet_01v8 $x_reset $y_reset {w 0.42 l 0.15 topc 0 viagb 100}
device follow sky130_fd_pr__pfet_01v8_lvt $x_follow $y_follow {w 1 l 1 topc 0 viagr 100}
device source sky130_fd_pr__pfet_01v8 $x_source $y_source {w 4 l 2 topc 0 viagt 100}
device enable sky130_fd_pr__pfet_01v8 $x_enable $y_enable {w 0.42 l 0.5 topc 0 viagt 100}
device invertp sky130_fd_pr__pfet_01v8 $x_invertp $y_invertp {w 0.42 l 0.5 topc 0 viagr 100}
device invertn sky130_fd_pr__nfet_01v8 $x_invertn $y_invertn {w 0.42 l 0.15 botc 0 viagb 100}

# Merge the wells on VDD
rect nwell [expr {$x_source + 1.9}] 1.875 [expr {$x_enable - 1.15}] 5.865

# Draw the supply rails
rect m1 0 0 $width $vss_top
rect m1 0 $vdd_bottom $width $vdd_top
pin VSS m1 0 0 $width $vss_top
pin VDD m1 0 $vdd_bottom $width $vdd_top

# Run PD from the reset source up to the follower gate
rect m1 [expr {$x_follow - 0.115}] [expr {$y_reset - 0.055}] [expr {$x_follow + 0.115}] [expr {$y_follow - 0.525}]
pin PD m1 [expr {$x_follow - 0.115}] 2.0 [expr {$x_follow + 0.115}] 2.4

# Tie the follower drain to VSS along the left edge
rect m1 0.22 0 0.5 [expr {$y_follow + 0.3}]
rect m1 0.22 [expr {$y_follow - 0.1}] [expr {$x_follow - 0.53}] [expr {$y_follow + 0.3}]

# Join the follower source, its well ring and the current source drain
rect m1 [expr {$x_follow + 0.53}] [expr {$y_follow + 0.1}] [expr {$x_source - 1.03}] [expr {$y_follow + 0.4}]
pin VP m1 [expr {$x_follow + 1.5}] [expr {$y_follow + 0.1}] [expr {$x_follow + 2.5}] [expr {$y_follow + 0.4}]

# Bring VRST and PD_RESET out to the left edge on metal2
via1 [expr {$x_reset - 0.22}] [expr {$y_reset + 0.155}] v
rect m2 0 [expr {$y_reset + 0.025}] [expr {$x_reset - 0.09}] [expr {$y_reset + 0.285}]
pin VRST m2 0 [expr {$y_reset + 0.025}] 0.4 [expr {$y_reset + 0.285}]
via1 $x_reset [expr {$y_reset - 0.33}] h
rect m2 0 [expr {$y_reset - 0.46}] [expr {$x_reset + 0.16}] [expr {$y_reset - 0.2}]
pin PD_RESET m2 0 [expr {$y_reset - 0.46}] 0.4 [expr {$y_reset - 0.2}]

# Bring VBP down to the bottom edge on metal2
via1 $x_source [expr {$y_source - 2.14}] h
rect m2 [expr {$x_source - 0.13}] 0 [expr {$x_source + 0.13}] [expr {$y_source - 2.01}]
pin VBP m2 [expr {$x_source - 0.13}] 0 [expr {$x_source + 0.13}] 0.4

# Join the current source to the enable switch
rect m1 [expr {$x_source + 1.03}] [expr {$y_enable + 0.035}] [expr {$x_enable - 0.28}] [expr {$y_enable + 0.335}]
pin FEED m1 [expr {$x_source + 1.8}] [expr {$y_enable + 0.035}] [expr {$x_source + 2.4}] [expr {$y_enable + 0.335}]

# Tie the enable source to VDD
rect m1 [expr {$x_enable + 0.28}] $y_enable [expr {$x_enable + 0.51}] [expr {$vdd_bottom + 0.03}]

# Tie the inverter pfet source to its ring
# The ring shares its top side with the enable ring, which reaches VDD.
rect m1 [expr {$x_invertp + 0.28}] [expr {$y_invertp + 0.03}] [expr {$x_invertp + 1.08}] [expr {$y_invertp + 0.33}]

# Run ENABLE_B up to the enable gate and across to the inverter nfet on metal2
rect m1 [expr {$x_invertp - 0.51}] [expr {$y_invertp - 0.03}] [expr {$x_invertp - 0.28}] [expr {$y_enable - 0.235}]
rect m1 [expr {$x_enable - 0.51}] [expr {$y_enable - 0.465}] $x_enable [expr {$y_enable - 0.235}]
set x_rise [expr {$x_invertp - 0.395}]
set x_drop [expr {$x_invertn - 0.22}]
via1 $x_rise 3.8 v
rect m2 $x_rise 3.67 [expr {$x_drop + 0.13}] 3.93
rect m2 [expr {$x_drop - 0.13}] [expr {$y_invertn - 0.155}] [expr {$x_drop + 0.13}] 3.93
via1 $x_drop [expr {$y_invertn - 0.155}] v
pin ENABLE_B m2 [expr {$x_drop - 0.13}] 2.4 [expr {$x_drop + 0.13}] 2.8

# Join both inverter gates and bring BUFFER_ON out to the right edge
rect m1 [expr {$x_invertp - 0.14}] 1.3 [expr {$x_invertp + 0.14}] [expr {$y_invertp - 0.235}]
rect m1 [expr {$x_invertp - 0.14}] 1.3 $width 1.53
pin BUFFER_ON m1 [expr {$width - 0.4}] 1.3 $width 1.53

# Tie the inverter nfet source to VSS
rect m1 [expr {$x_invertn + 0.105}] 0.3 [expr {$x_invertn + 0.335}] [expr {$y_invertn + 0.055}]

# Flatten and write the GDS
flatten frontend
load frontend
file mkdir [file dirname $output]
gds write $output
puts "frontend: wrote $output"
quit -noprompt
