# gusmir_cmi: CMI input cell, drawn in Magic on sky130A. Units are um.
# Ports, in order: VDDA VSSA IN IOUT VPED. GP and X1 are labelled too, for the benches.
# Matching, common centroid in each group; two rows of a group are mirror images or copies:
#   P1/P2: A | D B B D | A in two rows. A = one P1 finger in an n-well on IN, the left and
#   right wells span both rows; B = P2 in a VDDA well. P1 4 corners, P2 4 middle fingers.
#   N1/N2/N3: D A | B C C B | A D over D C | B A A B | C D (A = N1, B = N2, C = N3).
#   The lvt cascodes: D A B C C B A D, three fingers a group.
#   P3D/P3: D (A B B A) x 5 D over D (B A A B) x 5 D, finger pairs share a drain
#   (A = P3D, B = P3): 20 fingers of each a row.
#   P3DC/P3C: D A B B A D (A = P3DC, B = P3C).
# Dummies have every terminal on the rail (nfet VSSA, pfet VDDA); LVS drops them.
# CD: eight 28 x 28 MIM units across P1: one met3 plate on X1 over the devices, top plates on
# met4 (IN).
# Rows, bottom up: ptap; N1-N3 a, X1 bar, N1-N3 b; ptap; N1C-N3C; ptap; MX1-MX10;
# P1/P2 a, ntaps, P1/P2 b; n-well: ntap, P3DC/P3C, ntap, P3D/P3 a, ntap, P3D/P3 b, ntap.
# Wiring: li strips, met1 tracks, met2 risers.
# gamma at 10 nA, extracted, 50 samples: 0.951 to 0.958 at tt; 0.948 to 0.960 over tt, ss, ff.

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
set yNa 1.6            ;# N1-N3 row a, W 10
set yX 12.2            ;# X1 bar of N1-N3, both rows
set yNb 12.8           ;# N1-N3 row b
set yr2 24.1           ;# ptap, VSSA
set yL 25.4            ;# N1C-N3C, W 25
set yXL 51.0           ;# X1 bar of N1C-N3C
set yr3 51.9           ;# ptap, VSSA
set yM 52.6            ;# MX stack, W 2
set yV 55.2            ;# VPED bar
set yGa 56.7           ;# GP bar of P row a
set yPa 57.3           ;# P1 W 3.5, P2 W 4, row a
set ytm 62.6           ;# ntaps: IN wells, VDDA well
set yPb 63.9           ;# P row b, tops aligned
set yGb 68.5           ;# GP bar of P row b
set yt2 70.9           ;# ntap, VDDA
set yO1 71.75          ;# GO bar of P3DC/P3C
set yC 72.35           ;# P3DC/P3C, W 20
set yt3 93.65          ;# ntap, VDDA
set yQa 94.95          ;# P3D/P3 row a, W 20
set yO2 115.55         ;# GO bar of row a
set yt4 116.4          ;# ntap, VDDA
set yQb 117.7          ;# P3D/P3 row b
set yO3 138.3          ;# GO bar of row b
set yt5 139.15         ;# ntap, VDDA
# Every diffusion lies within 15 um of a tap of its own kind (LU.2, LU.3).

# --- substrate taps, VSSA; joined on the left
foreach y [list $yr1 $yr2 $yr3] {tap psd psc 0.2 [expr {$XR-0.2}] $y}
m1v 0.6 [expr {$yr1-0.15}] [expr {$yr3+0.15}]

# --- N1/N2/N3, 10/7 a finger, 280 um2 a device for matching: two rows, cross-coupled
set xN [expr {$xc - [width 7 {VSSA VSSA Y1} {Y2 VSSA Y3 VSSA Y2} {Y1 VSSA VSSA}]/2}]
# row a: gates up to the X1 bar, dummies below; row b: gates down, dummies above
foreach {r y yg yd yc a c} [list Na $yNa [expr {$yNa+10}] $yNa [expr {$yNa-0.5}] Y1 Y3 \
                                 Nb $yNb $yNb [expr {$yNb+10}] [expr {$yNb+10.5}] Y3 Y1] {
  row $r ndiff ndc "" $xN $y 10 7 VSSA [list VSSA VSSA $a] [list Y2 VSSA $c VSSA Y2] [list $a VSSA VSSA]
  dums $r 7 $yd $yc
  gates $r 7 $yg $yX
}
rail Na VSSA $yNa $yr1
rail Nb VSSA [expr {$yNb+10}] $yr2
set xY1 [lindex $T(Na,Y1) 0]; set xY2 [lindex $T(Na,Y2) 0]; set xY3 [lindex $T(Na,Y3) 0]
foreach r {Na Nb} {
  set y [set y$r]
  trk $r Y1 [expr {$y+7.9}] $xY1; trk $r Y2 [expr {$y+8.7}] $xY2; trk $r Y3 [expr {$y+9.5}] $xY3
}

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
# Y1..Y3 risers, drains of both rows to the cascode sources
foreach {n x d} [list Y1 $xY1 7.9 Y2 $xY2 8.7 Y3 $xY3 9.5] {
  set y2 [expr {$yL+$d-7.2}]
  trk L $n $y2 $x
  v1 $x [expr {$yNa+$d}]; v1 $x [expr {$yNb+$d}]; v1 $x $y2; m2v $x [expr {$yNa+$d}] $y2
}
set xGO [lindex $T(L,GO) 0]
set yLX [expr {$yL+22.7}]; set yLP [expr {$yL+23.5}]; set yLO [expr {$yL+24.3}]
trk L X1 $yLX $xX1; trk L GP $yLP $xc; trk L GO $yLO
v1 $xX1 $yLX; v1 $xc $yLP; v1 $xGO $yLO

# --- MX1..MX10, bias-bank units 2/4, ten in series from VSSA to GP: I_x about 0.4 nA
isl M ndiff ndc "" 2.2 $yM 2 4 VSSA {VSSA px1 px2 px3 px4 px5 px6 px7 px8 px9 GP}
rail M VSSA $yM $yr3
gates M 4 [expr {$yM+2}] $yV
R poly 1.0 [expr {$yV-0.25}] 2.6 [expr {$yV+0.25}]
pcon 1.3 $yV; m1h $yV 0 1.46
set xGPm [lindex $T(M,GP) 0]; set yGPm [expr {$yM+1}]
mc $xGPm $yGPm; m1h $yGPm [expr {$xc-0.16}] [expr {$xGPm+0.16}]; v1 $xc $yGPm

# --- P1 3.5/10 x 4, P2 4/10 x 4: 140 and 160 um2 for matching, L 10 for little DIBL.
# A | D B B D | A in two rows, one ntap row between them; GP bars outside, joined on met2
set xB [expr {$xc - 20.85}]
set xA1 [expr {$xB - 12.34}]; set xA2 [expr {$xB + 41.7 + 1.66}]
foreach {r y1 y2} [list Pa $yPa $yPa Pb [expr {$yPb+0.5}] $yPb] {
  isl $r pdiff pdc "" $xA1 $y1 3.5 10 VDDA {IN X1}
  isl $r pdiff pdc "" $xB $y2 4 10 VDDA {VDDA VDDA GP VDDA VDDA}
  isl $r pdiff pdc "" $xA2 $y1 3.5 10 VDDA {X1 IN}
  rail $r IN [expr {$r eq "Pa" ? $y1+3.5 : $y1}] $ytm
  rail $r VDDA [expr {$r eq "Pa" ? $y2+4 : $y2}] $ytm
}
foreach {x1 x2} [list $xA1 [expr {$xA1+10.68}] $xB [expr {$xB+41.7}] $xA2 [expr {$xA2+10.68}]] {
  R nwell [expr {$x1-0.18}] [expr {$yGa-0.5}] [expr {$x2+0.18}] [expr {$yGb+0.5}]
}
tap nsd nsc $xA1 [expr {$xA1+10.68}] $ytm 0
tap nsd nsc $xA2 [expr {$xA2+10.68}] $ytm 0
tap nsd nsc $xB [expr {$xB+41.7}] $ytm; m1h $ytm 0.45 $xB
dums Pa 10 [expr {$yPa+4}] [expr {$yPa+4.5}]
dums Pb 10 $yPb [expr {$yPb-0.5}]
gates Pa 10 $yPa $yGa
gates Pb 10 [expr {$yPb+4}] $yGb
liv $xc [expr {$yGa-0.165}] $yPa; liv $xc [expr {$yPb+4}] [expr {$yGb+0.165}]
foreach y [list $yGa $yGb] {pcon $xc $y; v1 $xc $y}
m2v $xc $yLP $yGb      ;# GP riser
set yIN [expr {$yPa+0.7}]; set yX1a [expr {$yPa+2.1}]; set yX1b [expr {$yPb+2.6}]
trk Pa IN $yIN 0.16
trk Pa X1 $yX1a $xX1; trk Pb X1 $yX1b $xX1; v1 $xX1 $yX1a; v1 $xX1 $yX1b
m2v $xX1 $yX $yX1b     ;# X1 riser

# --- n-well of the output mirror, VDDA; taps below, between and above the rows
set xQ [expr {$xc - 28.31}]
R nwell [expr {$xQ-0.5}] [expr {$yt2-0.6}] [expr {$xQ+57.12}] [expr {$yt5+0.6}]
foreach y [list $yt2 $yt3 $yt4 $yt5] {
  tap nsd nsc [expr {$xQ-0.2}] [expr {$xQ+56.82}] $y; m1h $y 0.45 $xQ
}
m1v 0.6 [expr {$ytm-0.15}] [expr {$yt5+0.15}]  ;# VDDA joined on the left

# --- P3DC/P3C lvt 20/2, self-cascodes, long for low DIBL: D A B B A D; gates down to a GO bar
set C [list {VDDA VDDA} {M3D GO} {M3 IOUT M3} {GO M3D} {VDDA VDDA}]
row C pdiff pdc pfetlvt [expr {$xc - [width 2 {*}$C]/2}] $yC 20 2 VDDA {*}$C
rail C VDDA [expr {$yC+20}] $yt3
dums C 2 [expr {$yC+20}] [expr {$yC+20.5}]
gates C 2 $yC $yO1

# --- P3D/P3, 20/1 a finger, 800 um2 a device: 40 finger pairs in two rows; gates up
foreach {r y yt yo pat} [list Qa $yQa $yt3 $yO2 {A B B A} Qb $yQb $yt4 $yO3 {B A A B}] {
  set Q {VDDA VDDA}
  for {set k 0} {$k < 5} {incr k} {
    foreach u $pat {lappend Q [expr {$u eq "A" ? "M3D" : "M3"}] VDDA}
  }
  lappend Q VDDA
  isl $r pdiff pdc "" $xQ $y 20 1 VDDA $Q
  rail $r VDDA $y $yt
  dums $r 1 $y [expr {$y-0.5}]
  gates $r 1 [expr {$y+20}] $yo
}
foreach y [list $yO1 $yO2 $yO3] {pcon $xGO $y; v1 $xGO $y}
m2v $xGO $yLO $yO3     ;# GO riser
set xM3D [lindex $T(C,M3D) 0]; set xM3 [lindex $T(C,M3) end]
set yCO [expr {$yC+18.05}]; set yCI [expr {$yC+18.85}]
trk C M3D [expr {$yC+0.85}]; trk C M3 [expr {$yC+1.65}]
trk C GO $yCO $xGO; trk C IOUT $yCI [expr {$XR-0.16}]
v1 $xGO $yCO
foreach {n x d} [list M3D $xM3D 0.85 M3 $xM3 1.65] {
  trk Qa $n [expr {$yQa+$d}]; trk Qb $n [expr {$yQb+$d}]
  foreach y [list $yC $yQa $yQb] {v1 $x [expr {$y+$d}]}
  m2v $x [expr {$yC+$d}] [expr {$yQb+$d}]
}

# --- CD, 8 x 28 x 28 MIM, 12.7 pF across P1: one met3 plate on X1 over the devices, met4 top
# plates on IN; the plate to the X1 riser on met3, the top plates to an IN via stack on met4
set cx 1.2; set cy 7.0
R m3 0.3 [expr {$cy-0.14}] [expr {$cx+56.98}] [expr {$cy+114.66}]
foreach i {0 1} {
  foreach j {0 1 2 3} {
    set x [expr {$cx + $i*28.84}]; set y [expr {$cy + $j*28.84}]
    R mimcap $x $y [expr {$x+28}] [expr {$y+28}]
    R mimcc [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+27.8}] [expr {$y+27.8}]
  }
}
R m4 $cx $cy [expr {$cx+56.84}] [expr {$cy+114.52}]
set yX1c 30.0          ;# bottom plate to the X1 riser
R m3 [expr {$cx+56.9}] [expr {$yX1c-0.5}] [expr {$xX1+0.26}] [expr {$yX1c+0.5}]
v2 $xX1 $yX1c
set xINc 62.0          ;# top plates to IN, on the IN track
R m4 [expr {$cx+56.84}] [expr {$yIN-0.5}] [expr {$xINc+0.25}] [expr {$yIN+0.5}]
pad via3 $xINc $yIN 0.16; pad m3 $xINc $yIN 0.26; v2 $xINc $yIN; v1 $xINc $yIN

# --- ports, in the subcircuit's order; GP and X1 labelled for probes
set i 0
foreach {name x1 y1 x2 y2} [list \
    VDDA 0.45 [expr {$yt5-0.15}] 1.5 [expr {$yt5+0.15}] \
    VSSA 0.45 [expr {$yr1-0.15}] 1.5 [expr {$yr1+0.15}] \
    IN 0 [expr {$yIN-0.15}] 0.5 [expr {$yIN+0.15}] \
    IOUT [expr {$XR-0.5}] [expr {$yCI-0.15}] $XR [expr {$yCI+0.15}] \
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
