# gusmir_cmi: CMI input cell, drawn in Magic on sky130A. Units are um.
# Ports, in order: VDDA VSSA IN IOUT VPED. GP and X1 are labelled too, for the benches.
# Matching, common centroid in each group:
#   P1/P2: A | D B B D | A. A = one P1 finger in its own n-well on IN; B = P2 in a VDDA well.
#   N1/N2/N3: D A | B C C B | A D (A = N1, B = N2, C = N3). The lvt cascodes in the same
#   order, three fingers a group: D A B C C B A D.
#   P3D/P3: 20 finger pairs, (A B B A) x 5 between two dummies (A = P3D, B = P3).
#   P3DC/P3C: D A B B A D (A = P3DC, B = P3C).
# Dummies have every terminal on the rail (nfet VSSA, pfet VDDA); LVS drops them.
# CD: six 28 x 28 MIM units on one met3 plate (VSSA), top plates on met4 (X1), over the devices.
# Rows, bottom up: ptap; N1-N3; ptap; N1C-N3C; ptap; MX1-MX10; P1/P2; n-well: ntap,
# P3DC/P3C, ntap, P3D/P3, ntap. Wiring: li strips, met1 tracks, met2 risers.
# gamma at 10 nA, extracted, 50 samples: 0.953 to 0.960 at tt; 0.950 to 0.962 over tt, ss, ff.

drc off
proc f {v} {format %.3f $v}
proc R {layer x1 y1 x2 y2} {
  if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
  if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  paint $layer
}
proc pad {layer x y h} {R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]}
proc liv {x y1 y2} {R li [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2}
proc m1h {y x1 x2} {R m1 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]}
proc m1v {x y1 y2} {R m1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2}
proc m2v {x y1 y2} {R m2 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2}
proc mc {x y} {pad mcon $x $y 0.085; pad m1 $x $y 0.16}
proc v1 {x y} {pad via $x $y 0.13; pad m1 $x $y 0.16; pad m2 $x $y 0.16}
proc v2 {x y} {pad via2 $x $y 0.14; pad m2 $x $y 0.19; pad m3 $x $y 0.17}
proc pcon {x y} {pad pc $x $y 0.085; pad li $x $y 0.165; mc $x $y}
# tap strip: implant diffusion, contacts, li; and a met1 rail if m1 is set
proc tap {tp tc x1 x2 y {m1 1}} {
  R $tp $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
  R $tc [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
  R li $x1 [expr {$y-0.17}] $x2 [expr {$y+0.17}]
  if {$m1} {
    R mcon [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    m1h $y $x1 $x2
  }
}

# An island: fingers of length l sharing diffusion from x, terminals named by nets.
# Strips are 0.34: a 0.17 contact 0.085 from each gate. Gate gt is painted over the channel
# (lvt). Terminal x go to T(row,net); gates go to G(row), or D(row) when both sides are rail.
proc tx {x l k} {expr {$x + 0.17 + $k*($l + 0.34)}}
proc gx {x l k} {expr {$x + 0.34 + $k*($l + 0.34)}}
proc isl {row dt ct gt x y w l rail nets} {
  set n [expr {[llength $nets] - 1}]
  R $dt $x $y [expr {$x + $n*($l + 0.34) + 0.34}] [expr {$y + $w}]
  for {set k 0} {$k <= $n} {incr k} {
    set c [tx $x $l $k]
    R $ct [expr {$c-0.085}] [expr {$y+0.06}] [expr {$c+0.085}] [expr {$y+$w-0.06}]
    R li [expr {$c-0.085}] [expr {$y-0.03}] [expr {$c+0.085}] [expr {$y+$w+0.03}]
    lappend ::T($row,[lindex $nets $k]) $c
  }
  for {set k 0} {$k < $n} {incr k} {
    set g [gx $x $l $k]
    R poly $g [expr {$y-0.13}] [expr {$g+$l}] [expr {$y+$w+0.13}]
    if {$gt ne ""} {R $gt $g $y [expr {$g+$l}] [expr {$y+$w}]}
    if {[lindex $nets $k] eq $rail && [lindex $nets $k+1] eq $rail} {
      lappend ::D($row) $g
    } else {lappend ::G($row) $g}
  }
  return [expr {$x + $n*($l + 0.34) + 0.34}]
}
# islands left to right with a gap of 0.5
proc row {row dt ct gt x y w l rail args} {
  foreach nets $args {set x [expr {[isl $row $dt $ct $gt $x $y $w $l $rail $nets] + 0.5}]}
}
proc width {l args} {
  set s -0.5
  foreach nets $args {set s [expr {$s + ([llength $nets]-1)*($l+0.34) + 0.84}]}
  return $s
}
# active gates to a bar centred at yb, from the diffusion edge yd
proc gates {row l yd yb} {
  set e [expr {$yb > $yd ? $yb - 0.25 : $yb + 0.25}]
  set x1 1e9; set x2 -1e9
  foreach g $::G($row) {
    R poly $g $yd [expr {$g+$l}] $e
    set x1 [expr {min($x1,$g)}]; set x2 [expr {max($x2,$g+$l)}]
  }
  R poly $x1 [expr {$yb-0.25}] $x2 [expr {$yb+0.25}]
}
# dummy gates to a poly contact at yc, li across to both strips
proc dums {row l yd yc} {
  set e [expr {$yc > $yd ? $yc + 0.165 : $yc - 0.165}]
  foreach g $::D($row) {
    R poly $g $yd [expr {$g+$l}] $e
    pad pc [expr {$g + $l/2.0}] $yc 0.085
    R li [expr {$g-0.255}] [expr {$yc-0.165}] [expr {$g+$l+0.255}] [expr {$yc+0.165}]
  }
}
# rail terminals: li from the diffusion edge yd to the rail at yr
proc rail {row net yd yr} {foreach x $::T($row,$net) {liv $x $yd $yr}}
# met1 track of one net at y over its terminals, stretched to the x given
proc trk {row net y args} {
  foreach x $::T($row,$net) {mc $x $y}
  set xs [concat $::T($row,$net) $args]
  m1h $y [expr {[tcl::mathfunc::min {*}$xs]-0.16}] [expr {[tcl::mathfunc::max {*}$xs]+0.16}]
}

load gusmir_cmi
set xc 34.7            ;# centre line of the matched groups
set XR 68.2            ;# right edge
set yr1 0.3            ;# ptap, VSSA
set yN 1.6             ;# N1-N3, W 10
set yX 12.2            ;# X1 bar of N1-N3
set yr2 13.1           ;# ptap, VSSA
set yL 14.4            ;# N1C-N3C, W 25
set yXL 40.0           ;# X1 bar of N1C-N3C
set yr3 40.9           ;# ptap, VSSA
set yM 41.6            ;# MX stack, W 2
set yV 44.2            ;# VPED bar
set yG 45.7            ;# GP bar
set yP 46.3            ;# P1 W 3.5, P2 W 4
set yt1 51.6           ;# ntaps: IN wells, VDDA well
set yt2 54.1           ;# ntap, VDDA
set yO1 54.95          ;# GO bar of P3DC/P3C
set yC 55.55           ;# P3DC/P3C, W 20
set yt3 76.85          ;# ntap, VDDA
set yQ 78.15           ;# P3D/P3, W 20
set yO2 98.75          ;# GO bar of P3D/P3
set yt4 99.6           ;# ntap, VDDA
# Every diffusion lies within 15 um of a tap of its own kind (LU.2, LU.3).

# --- substrate taps, VSSA; joined on the left
foreach y [list $yr1 $yr2 $yr3] {tap psd psc 0.2 [expr {$XR-0.2}] $y}
m1v 0.6 [expr {$yr1-0.15}] [expr {$yr3+0.15}]

# --- N1/N2/N3, 10/7 a finger, 140 um2 a device for matching: D A | B C C B | A D
set N1 {VSSA VSSA Y1}
set N2 {Y2 VSSA Y3 VSSA Y2}
set N3 {Y1 VSSA VSSA}
row N ndiff ndc "" [expr {$xc - [width 7 $N1 $N2 $N3]/2}] $yN 10 7 VSSA $N1 $N2 $N3
rail N VSSA $yN $yr1
dums N 7 $yN [expr {$yN-0.5}]
gates N 7 [expr {$yN+10}] $yX
trk N Y1 9.5; trk N Y2 10.3; trk N Y3 11.1

# --- N1C/N2C/N3C lvt, 25/1 a finger, S 150 with the lower V_T: D A B C C B A D, 3 fingers a group
set L [list {VSSA VSSA} {Y1 X1 Y1 X1} {Y2 GP Y2 GP} {Y3 GO Y3 GO Y3 GO Y3} \
            {GP Y2 GP Y2} {X1 Y1 X1 Y1} {VSSA VSSA}]
row L ndiff ndc nfetlvt [expr {$xc - [width 1 {*}$L]/2}] $yL 25 1 VSSA {*}$L
rail L VSSA $yL $yr2
dums L 1 $yL [expr {$yL-0.5}]
gates L 1 [expr {$yL+25}] $yXL
# X1: both gate bars to a riser right of the MIM plate
set xX1 66.0
R poly [lindex $G(L) end] [expr {$yXL-0.25}] 57.3 [expr {$yXL+0.25}]
foreach y [list $yX $yXL] {pcon 57.0 $y; m1h $y 56.84 [expr {$xX1+0.16}]; v1 $xX1 $y}
# Y1..Y3 risers, bottom drains to cascode sources
set xY1 [lindex $T(N,Y1) 0]; set xY2 [lindex $T(N,Y2) 0]; set xY3 [lindex $T(N,Y3) 0]
trk L Y1 15.1 $xY1; trk L Y2 15.9 $xY2; trk L Y3 16.7 $xY3
foreach {x y1 y2} [list $xY1 9.5 15.1 $xY2 10.3 15.9 $xY3 11.1 16.7] {
  v1 $x $y1; v1 $x $y2; m2v $x $y1 $y2
}
set xGO [lindex $T(L,GO) 0]
trk L X1 37.1 $xX1; trk L GP 37.9 $xc; trk L GO 38.7
v1 $xX1 37.1; v1 $xc 37.9; v1 $xGO 38.7

# --- MX1..MX10, bias-bank units 2/4, ten in series from VSSA to GP: I_x about 0.4 nA
isl M ndiff ndc "" 2.2 $yM 2 4 VSSA {VSSA px1 px2 px3 px4 px5 px6 px7 px8 px9 GP}
rail M VSSA $yM $yr3
gates M 4 [expr {$yM+2}] $yV
R poly 1.0 [expr {$yV-0.25}] 2.6 [expr {$yV+0.25}]
pcon 1.3 $yV; m1h $yV 0 1.46
set xGPm [lindex $T(M,GP) 0]; set yGPm [expr {$yM+1}]
mc $xGPm $yGPm; m1h $yGPm [expr {$xc-0.16}] [expr {$xGPm+0.16}]; v1 $xc $yGPm

# --- P1 3.5/10, P2 4/10 a finger, L 10 for little DIBL: A | D B B D | A
set xB [expr {$xc - 20.85}]
set xA1 [expr {$xB - 12.34}]; set xA2 [expr {$xB + 41.7 + 1.66}]
isl P pdiff pdc "" $xA1 $yP 3.5 10 VDDA {IN X1}
isl P pdiff pdc "" $xB $yP 4 10 VDDA {VDDA VDDA GP VDDA VDDA}
isl P pdiff pdc "" $xA2 $yP 3.5 10 VDDA {X1 IN}
foreach {x1 x2} [list $xA1 [expr {$xA1+10.68}] $xB [expr {$xB+41.7}] $xA2 [expr {$xA2+10.68}]] {
  R nwell [expr {$x1-0.18}] [expr {$yG-0.5}] [expr {$x2+0.18}] [expr {$yt1+0.6}]
}
tap nsd nsc $xA1 [expr {$xA1+10.68}] $yt1 0
tap nsd nsc $xA2 [expr {$xA2+10.68}] $yt1 0
tap nsd nsc $xB [expr {$xB+41.7}] $yt1; m1h $yt1 0.45 $xB
rail P IN [expr {$yP+3.5}] $yt1
rail P VDDA [expr {$yP+4}] $yt1
dums P 10 [expr {$yP+4}] [expr {$yP+4.5}]
gates P 10 $yP $yG
liv $xc [expr {$yG-0.165}] $yP; pcon $xc $yG; v1 $xc $yG; m2v $xc 37.9 $yG  ;# GP
set yIN [expr {$yP+0.7}]; set yX1P [expr {$yP+2.1}]
trk P IN $yIN 0.16; trk P X1 $yX1P $xX1; v1 $xX1 $yX1P
m2v $xX1 $yX $yX1P     ;# X1 riser

# --- n-well of the output mirror, VDDA; taps below, between and above the rows
set xQ [expr {$xc - 28.31}]
R nwell [expr {$xQ-0.5}] [expr {$yt2-0.6}] [expr {$xQ+57.12}] [expr {$yt4+0.6}]
foreach y [list $yt2 $yt3 $yt4] {
  tap nsd nsc [expr {$xQ-0.2}] [expr {$xQ+56.82}] $y; m1h $y 0.45 $xQ
}
m1v 0.6 [expr {$yt1-0.15}] [expr {$yt4+0.15}]  ;# VDDA joined on the left

# --- P3DC/P3C lvt 20/2, self-cascodes, long for low DIBL: D A B B A D; gates down to a GO bar
set C [list {VDDA VDDA} {M3D GO} {M3 IOUT M3} {GO M3D} {VDDA VDDA}]
row C pdiff pdc pfetlvt [expr {$xc - [width 2 {*}$C]/2}] $yC 20 2 VDDA {*}$C
rail C VDDA [expr {$yC+20}] $yt3
dums C 2 [expr {$yC+20}] [expr {$yC+20.5}]
gates C 2 $yC $yO1

# --- P3D/P3, 20/1 a finger, 400 um2 a device: D (A B B A) x 5 D, pairs share a drain; gates up
set Q {VDDA VDDA}
foreach u {A B B A A B B A A B B A A B B A A B B A} {
  lappend Q [expr {$u eq "A" ? "M3D" : "M3"}] VDDA
}
lappend Q VDDA
isl Q pdiff pdc "" $xQ $yQ 20 1 VDDA $Q
rail Q VDDA $yQ $yt3
dums Q 1 $yQ [expr {$yQ-0.5}]
gates Q 1 [expr {$yQ+20}] $yO2
foreach y [list $yO1 $yO2] {pcon $xGO $y; v1 $xGO $y}
m2v $xGO 38.7 $yO2     ;# GO riser
set xM3D [lindex $T(C,M3D) 0]; set xM3 [lindex $T(C,M3) end]
trk C M3D 56.4; trk C M3 57.2; trk C GO 73.6 $xGO; trk C IOUT 74.4 [expr {$XR-0.16}]
trk Q M3D 79.0; trk Q M3 79.8
v1 $xGO 73.6
foreach {x y1 y2} [list $xM3D 56.4 79.0 $xM3 57.2 79.8] {v1 $x $y1; v1 $x $y2; m2v $x $y1 $y2}

# --- CD, 6 x 28 x 28 MIM, 9.5 pF damps the loop: one met3 plate on VSSA, met4 top plates on X1
set cx 1.2; set cy 7.0
R m3 0.3 [expr {$cy-0.14}] [expr {$cx+56.98}] [expr {$cy+85.82}]
foreach i {0 1} {
  foreach j {0 1 2} {
    set x [expr {$cx + $i*28.84}]; set y [expr {$cy + $j*28.84}]
    R mimcap $x $y [expr {$x+28}] [expr {$y+28}]
    R mimcc [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+27.8}] [expr {$y+27.8}]
  }
}
R m4 $cx $cy [expr {$cx+56.84}] [expr {$cy+85.68}]
set yX1c 30.0          ;# top plate down to the X1 riser
R m4 [expr {$cx+56.84}] [expr {$yX1c-0.5}] [expr {$xX1+0.25}] [expr {$yX1c+0.5}]
pad via3 $xX1 $yX1c 0.16; pad m3 $xX1 $yX1c 0.26; v2 $xX1 $yX1c
v1 0.6 20.0; v2 0.6 20.0  ;# VSSA to the plate

# --- ports, in the subcircuit's order; GP and X1 labelled for probes
set i 0
foreach {name x1 y1 x2 y2} [list \
    VDDA 0.45 [expr {$yt4-0.15}] 1.5 [expr {$yt4+0.15}] \
    VSSA 0.45 [expr {$yr1-0.15}] 1.5 [expr {$yr1+0.15}] \
    IN 0 [expr {$yIN-0.15}] 0.5 [expr {$yIN+0.15}] \
    IOUT [expr {$XR-0.5}] 74.25 $XR 74.55 \
    VPED 0 [expr {$yV-0.15}] 0.5 [expr {$yV+0.15}]] {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  label $name c metal1
  port make [incr i]
}
foreach {name x y} [list GP [expr {$xc+1.5}] $yGPm X1 60.5 $yX] {
  box values [f [expr {$x-0.5}]]um [f [expr {$y-0.15}]]um [f [expr {$x+0.5}]]um [f [expr {$y+0.15}]]um
  label $name c metal1
}

file mkdir build/layout
gds write build/layout/gusmir_cmi.gds
quit -noprompt
