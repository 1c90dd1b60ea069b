# comread pixel

drc off

# Paint one box, in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Drop one via with its two pads
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias from one metal up to another
proc stack {x y from to} {
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level < $to} {incr level} {
        via via$level [lindex $metals [expr {$level - 1}]] [lindex $metals $level] $x $y
    }
}

# Land Metal3 on a device's Metal2 terminal
proc contact {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Label a net, and make it a port unless its index is 0
proc pin {name layer x y index} {
    box values ${x}um ${y}um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}

# Generate one device into its own cell
proc device {cell generator parameters} {
    load $cell -silent
    box values 0 0 0 0
    set all [dict merge [sg13g2::${generator}_defaults] $parameters {doports 0}]
    sg13g2::${generator}_draw [sg13g2::${generator}_check $all]
}

# Place a cell by its origin
proc place {cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
}

puts "generating devices"

# Generate the transistors, each with its own guard ring. MDI is drawn as
# one L 10 um half placed twice in series, because the hv PMOS card is
# fitted only up to L 10 um.
device pixel_mdi sg13_hv_pmos {w 0.3 l 10 nf 1 guard 1}
device pixel_mpre sg13_hv_pmos {w 0.5 l 0.5 nf 1 guard 1}
device pixel_mrst sg13_hv_nmos {w 0.5 l 0.8 nf 1 guard 1}
device pixel_msel sg13_hv_nmos {w 1 l 0.45 nf 1 guard 1}

# Generate the MIM unit. It is drawn 8.4 um wide, because three columns of
# squares with their Metal5 enclosure and the 0.6 um wide-metal space would
# need 31.4 um. The 70% contact cover narrows the top plates to cut the
# coupling between the Cint and Cinj plates.
device pixel_cmim cap_cmim {w 8.4 l 9.64 nx 1 ny 1 ccov 70}

puts "placing devices"
load pixel -silent
box values 0 0 0 0

# Place the transistors, the MDI halves in the middle with their channels
# along the row. The halves sit 11.4 um apart so that their guard rings
# share the column at x 15; the cuts of both cells then coincide.
# MDI sits 0.6 um below the VG line so that the line overlaps its upper gate
# bars and still clears the source and drain pads by the Metal2 space.
place pixel_mdi 9.3 14.4
place pixel_mdi 20.7 14.4
place pixel_mpre 15 21 270
place pixel_mrst 11 8 180
place pixel_msel 19 8

# Place the 2 x 3 capacitor array, Cinj in the middle column, and join each column's top plates
foreach x {4.8 15.0 25.2} {
    foreach y {9.58 20.42} {
        place pixel_cmim $x $y
    }
    rect m6 [expr {$x - 2.8}] 14.2 [expr {$x + 2.8}] 15.8
}

puts "wiring"

# Run the VSS bottom plates edge to edge, cut around the intg drops
rect m5 0 0 9.6 30
rect m5 20.4 0 30 30
foreach x {4.8 25.2} {
    box values [expr {$x - 1.0}]um 0um [expr {$x + 1.0}]um 2.72um
    erase m5
}

# Bring the Cint top plates down to intg on Metal4
foreach x {4.8 25.2} {
    rect m6 [expr {$x - 0.82}] 0.9 [expr {$x + 0.82}] 14.2
    rect m5 [expr {$x - 0.4}] 1.32 [expr {$x + 0.4}] 2.12
    rect via5 [expr {$x - 0.31}] 1.41 [expr {$x + 0.31}] 2.03
    stack $x 1.72 4 5
}
rect m4 4.6 1.57 25.4 1.87
stack 15 1.72 3 4

# Bring the Cinj top plates down to DET
rect m6 14.18 25.0 15.82 29.1
rect m5 14.6 27.88 15.4 28.68
rect via5 14.69 27.97 15.31 28.59
stack 15 28.28 3 5

# Draw the row lines: VSS, VRST, SEL, RST, VG, PRE_B, VDETREF, VDD
rect m2 0 2.75 30 3.25
rect m2 0 4.35 30 4.65
rect m2 0 5.85 30 6.15
rect m2 0 10.05 30 10.35
rect m2 0 14.85 30 15.15
rect m2 0 20.88 30 21.12
rect m2 0 22.85 30 23.15
rect m2 0 24.75 30 25.25

# Run INJ on Metal4 under the Cinj plates
rect m4 0 14.8 30 15.2
stack 15 15 4 5

# Tie the VSS plates to the VSS line
stack 4.8 3 2 5
stack 25.2 3 2 5

# Join intg: MDI drain, MRST and MSEL
rect m3 14.9 1.62 15.1 8.1
rect m3 11.49 7.9 18.685 8.1
contact 11.59 8
contact 18.585 8

# Bring the MDI drain down the left end, over the VRST drop
contact 3.91 14.4
rect m3 3.81 8.45 4.01 14.4
rect m3 3.81 8.45 11.69 8.65
rect m3 11.49 8.0 11.69 8.65

# Join DET: MDI source and MPRE drain
rect m3 14.9 16.9 15.1 28.38
contact 15 20.56

# Bring the MDI source across COL on Metal2
contact 26.09 14.4
rect m3 25.99 14.4 26.19 17.1
via via2 m2 m3 26.09 17
via via2 m2 m3 15 17
rect m2 15 16.9 26.09 17.1

# Join the MDI halves at mdi_mid on Metal2, over the shared ring column
rect m2 14.39 14.255 15.61 14.545

# Connect MPRE source to VDETREF
rect m2 14.85 21.5 15.15 22.9

# Connect MRST source to VRST and its gate to RST
rect m3 10.31 4.4 10.51 8.1
contact 10.41 8
via via2 m2 m3 10.41 4.5
rect m2 10.885 8.5 11.115 10.1

# Run COL along the column, connect MSEL source to it and its gate to SEL
rect m3 19.315 0 19.515 30
contact 19.415 8
rect m2 18.885 6.1 19.115 7.2

# Widen small terminal bars to the Metal2 minimum area
rect m2 10.11 7.78 10.51 8.22
rect m2 11.49 7.78 11.89 8.22
rect m2 18.885 8.575 19.115 9.25
rect m2 14.78 20.2 15.22 20.66

# Widen the MDI source and drain pads outward only. At W 0.3 the generator's
# pads fall under the Metal1 and Metal2 minimum areas, and its gate bars end
# 0.1 um (Metal1) and 0.2 um (Metal2) from them, just above and below.
# The Metal3 drops land on the added Metal2. The inner Metal1 pads grow
# toward the shared ring column and stay 0.2 um clear of it.
rect m1 3.88 14.2 4.18 14.6
rect m1 14.42 14.2 14.72 14.6
rect m1 15.28 14.2 15.58 14.6
rect m1 25.82 14.2 26.12 14.6
rect m2 3.61 14.255 4.21 14.545
rect m2 25.79 14.255 26.39 14.545

# Tie the guard rings to VSS and VDD
rect m1 10.85 2.8 11.15 7.2
via via1 m1 m2 11 3
rect m1 18.85 2.8 19.15 6.95
via via1 m1 m2 19 3
rect m1 13.35 15.1 13.65 25.1
via via1 m1 m2 13.5 25
rect m1 16.35 15.1 16.65 25.1
via via1 m1 m2 16.5 25
rect m1 14.85 21.95 15.15 25.1
via via1 m1 m2 15 25

# Label the ports in the order of the schematic, intg and mdi_mid
pin DET m6 15 28.8 1
pin VG m2 1 15 2
pin INJ m4 1 15 3
pin RST m2 1 10.2 4
pin SEL m2 1 6 5
pin PRE_B m2 1 21 6
pin VRST m2 1 4.5 7
pin VDETREF m2 1 23 8
pin COL m3 19.415 29 9
pin VDD m2 1 25 10
pin VSS m2 1 3 11
pin intg m3 15 5 0
pin mdi_mid m2 15 14.35 0

select top cell
puts "pixel bounding box: [box values] um"
puts "writing pixel.gds"
gds write pixel
quit -noprompt
