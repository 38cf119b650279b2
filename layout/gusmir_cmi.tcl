# gusmir_cmi: CMI input cell, drawn in Magic on sky130A. Units are um.

drc off
source layout/draw.tcl
proc pcl {x y} {pad pc $x $y 0.085; pad li $x $y 0.165}
proc pcon {x y} {pcl $x $y; mc $x $y}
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

# An island from x, W w: contacted strips 0.34 wide (a 0.17 contact 0.085 from each gate), nets
# naming them left to right. A gate between two strips of one net is a dummy of length ld, the
# others are fingers of length l. Gate type gt is painted over every channel (lvt). Strips go to
# T(row,net), fingers to G(row), dummies to D(row) as {x length}.
proc islw {l ld nets} {
  set s 0.34
  foreach a [lrange $nets 0 end-1] b [lrange $nets 1 end] {
    set s [expr {$s + ($a eq $b ? $ld : $l) + 0.34}]
  }
  return $s
}
proc isl {row dt ct gt x y w l ld nets} {
  set xe [expr {$x + [islw $l $ld $nets]}]
  R $dt $x $y $xe [expr {$y + $w}]
  set c [expr {$x + 0.17}]
  set n [expr {[llength $nets] - 1}]
  for {set k 0} {$k <= $n} {incr k} {
    R $ct [expr {$c-0.085}] [expr {$y+0.06}] [expr {$c+0.085}] [expr {$y+$w-0.06}]
    R li [expr {$c-0.085}] [expr {$y-0.03}] [expr {$c+0.085}] [expr {$y+$w+0.03}]
    lappend ::T($row,[lindex $nets $k]) $c
    if {$k == $n} break
    set g [expr {$c + 0.17}]
    if {[lindex $nets $k] eq [lindex $nets $k+1]} {
      set len $ld; lappend ::D($row) [list $g $ld]
    } else {
      set len $l; lappend ::G($row) $g
    }
    R poly $g [expr {$y-0.13}] [expr {$g+$len}] [expr {$y+$w+0.13}]
    if {$gt ne ""} {R $gt $g $y [expr {$g+$len}] [expr {$y+$w}]}
    set c [expr {$g + $len + 0.17}]
  }
  return $xe
}
# islands left to right with a gap of 0.5
proc row {row dt ct gt x y w l ld args} {
  foreach nets $args {set x [expr {[isl $row $dt $ct $gt $x $y $w $l $ld $nets] + 0.5}]}
}
proc width {l ld args} {
  set s -0.5
  foreach nets $args {set s [expr {$s + [islw $l $ld $nets] + 0.5}]}
  return $s
}
# fingers of the rows given to a bar centred at yb, from the diffusion edge yd
proc gates {rows l yd yb} {
  set e [expr {$yb > $yd ? $yb - 0.25 : $yb + 0.25}]
  set x1 1e9; set x2 -1e9
  foreach row $rows {
    foreach g $::G($row) {
      R poly $g $yd [expr {$g+$l}] $e
      set x1 [expr {min($x1,$g)}]; set x2 [expr {max($x2,$g+$l)}]
    }
  }
  R poly $x1 [expr {$yb-0.25}] $x2 [expr {$yb+0.25}]
  return [list $x1 $x2]
}
# dummy gates of an island that ends on a rail: a poly contact at yc, li across to both strips
# (whose li runs to the rail through yc)
proc dums {row yd yc} {
  set e [expr {$yc > $yd ? $yc + 0.165 : $yc - 0.165}]
  foreach d $::D($row) {
    lassign $d g l
    R poly $g $yd [expr {$g+$l}] $e
    pad pc [expr {$g + $l/2.0}] $yc 0.085
    R li [expr {$g-0.255}] [expr {$yc-0.165}] [expr {$g+$l+0.255}] [expr {$yc+0.165}]
  }
}
# dummy gates of an island that ends on a signal net: a poly contact at yc, li across to both
# strips, each strip's li stretched to yc; gate, source and drain on one net
proc dumt {row yd yc} {
  dums $row $yd $yc
  foreach d $::D($row) {
    lassign $d g l
    liv [expr {$g-0.17}] $yd $yc; liv [expr {$g+$l+0.17}] $yd $yc
  }
}
# rail terminals: li from the diffusion edge yd to the rail at yr
proc rail {row net yd yr} {foreach x $::T($row,$net) {liv $x $yd $yr}}
# met1 track of one net at y over its terminals, stretched to the x given; as tall as a pad
proc trk {row net y args} {
  foreach x $::T($row,$net) {mc $x $y}
  set xs [concat $::T($row,$net) $args]
  R m1 [expr {[tcl::mathfunc::min {*}$xs]-0.16}] [expr {$y-0.16}] \
       [expr {[tcl::mathfunc::max {*}$xs]+0.16}] [expr {$y+0.16}]
}

load gusmir_cmi
set xc 31.0            ;# centre line of the matched groups
set XR 65.0            ;# right edge
set xXp 59.0           ;# poly contacts of the X1 gate bars
set xIN 61.5           ;# IN riser
set xX1 63.7           ;# X1 riser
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
set yPa 58.0           ;# P1 W 3.5, P2 W 4, row a, bottoms aligned; wells from 55.0
set yGa 57.4           ;# GP bar of row a
set ytA 63.3           ;# ntaps of row a
set ym 65.4            ;# centre of the P1/P2 group; row b is row a turned about (xc, ym)
set yGb [expr {2*$ym - $yGa}]
set ytB [expr {2*$ym - $ytA}]
set yt2 77.7           ;# ntap, VDDA
set yO1 78.55          ;# GO bar of P3DC/P3C
set yC 79.15           ;# P3DC/P3C, W 10
set yt3 90.45          ;# ntap, VDDA
set yQa 91.75          ;# P3D/P3 row a, W 20
set yO2 112.35         ;# GO bar of row a
set yt4 113.2          ;# ntap, VDDA
set yQb 114.5          ;# P3D/P3 row b
set yO3 135.1          ;# GO bar of row b
set yt5 135.95         ;# ntap, VDDA
# Every diffusion lies within 15 um of a tap of its own kind (LU.2, LU.3).

# --- substrate taps, VSSA; joined on the left
foreach y [list $yr1 $yr2 $yr3] {tap psd psc 0.2 [expr {$XR-0.2}] $y}
m1v 0.6 [expr {$yr1-0.15}] [expr {$yr3+0.15}]

# --- N1/N2/N3, 10/7 a finger, 280 um2 a device for matching: two rows, cross-coupled
foreach n {1 2 3} {set I$n [list VSSA VSSA Y$n VSSA VSSA]}
set xN [expr {$xc - [width 7 1 $I1 $I2 $I3]/2}]
# row a: fingers up to the X1 bar, dummies below; row b: fingers down, dummies above
row Na ndiff ndc "" $xN $yNa 10 7 1 $I1 $I2 $I3
row Nb ndiff ndc "" $xN $yNb 10 7 1 $I3 $I2 $I1
dums Na $yNa [expr {$yNa-0.5}]
dums Nb [expr {$yNb+10}] [expr {$yNb+10.5}]
gates Na 7 [expr {$yNa+10}] $yX
lassign [gates Nb 7 $yNb $yX] - xNe
rail Na VSSA $yNa $yr1
rail Nb VSSA [expr {$yNb+10}] $yr2
set xY1 [lindex $T(Na,Y1) 0]; set xY2 [lindex $T(Na,Y2) 0]; set xY3 [lindex $T(Na,Y3) 0]
foreach r {Na Nb} {
  set y [set y$r]
  trk $r Y1 [expr {$y+7.9}] $xY1; trk $r Y2 [expr {$y+8.7}] $xY2; trk $r Y3 [expr {$y+9.5}] $xY3
}

# --- N1C/N2C/N3C lvt, 25/1 a finger, S 150 with the lower V_T: A B C C B A, 3 fingers an island,
# each ending on its source and its drain
set LA {Y1 Y1 X1 Y1 X1 X1}; set LB {Y2 Y2 GP Y2 GP GP}; set LC {Y3 Y3 GO Y3 GO GO}
set L [list $LA $LB $LC [lreverse $LC] [lreverse $LB] [lreverse $LA]]
row L ndiff ndc nfetlvt [expr {$xc - [width 1 1 {*}$L]/2}] $yL 25 1 1 {*}$L
dumt L $yL [expr {$yL-0.5}]
lassign [gates L 1 [expr {$yL+25}] $yXL] - xLe
# X1: both gate bars to a riser right of the MIM plate
R poly $xNe [expr {$yX-0.25}] [expr {$xXp+0.3}] [expr {$yX+0.25}]
R poly $xLe [expr {$yXL-0.25}] [expr {$xXp+0.3}] [expr {$yXL+0.25}]
foreach y [list $yX $yXL] {pcon $xXp $y; m1h $y [expr {$xXp-0.16}] [expr {$xX1+0.16}]; v1 $xX1 $y}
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
isl M ndiff ndc "" 2.2 $yM 2 4 4 {VSSA px1 px2 px3 px4 px5 px6 px7 px8 px9 GP}
rail M VSSA $yM $yr3
gates M 4 [expr {$yM+2}] $yV
R poly 1.0 [expr {$yV-0.25}] 2.6 [expr {$yV+0.25}]
pcon 1.3 $yV; m1h $yV 0 1.46
set xGPm [lindex $T(M,GP) 0]; set yGPm [expr {$yM+1}]
mc $xGPm $yGPm; m1h $yGPm [expr {$xc-0.16}] [expr {$xGPm+0.16}]; v1 $xc $yGPm

# --- P1 3.5/10 x 4, P2 4/10 x 4: 140 and 160 um2 for matching, L 10 for little DIBL.
# Four islands of two fingers, each in its own n-well 3.0 um from its channels on every side
# (1.32 past the diffusion's ends, 3.0 past its sides); taps inside, towards the other row.
set wP [islw 10 1 {IN IN X1 IN IN}]
set xPl [expr {$xc - 0.635 - 1.32 - $wP}]; set xPr [expr {$xc + 0.635 + 1.32}]
set yPb [expr {2*$ym - $yPa}]          ;# top of row b
# {row, net of the well, drain, x, W, diffusion edge towards the GP bar, its far edge}
foreach {r wn dn x w} [list Pa1 IN X1 $xPl 3.5 Pa2 VDDA GP $xPr 4 Pb2 VDDA GP $xPl 4 Pb1 IN X1 $xPr 3.5] {
  set a [expr {[string index $r 1] eq "a"}]
  set yb [expr {$a ? $yPa : $yPb - $w}]
  isl $r pdiff pdc "" $x $yb $w 10 1 [list $wn $wn $dn $wn $wn]
  set yf [expr {$a ? $yb + $w : $yb}]  ;# edge towards the taps
  set s [expr {$a ? 1 : -1}]
  set yt [expr {$a ? $ytA : $ytB}]
  R nwell [expr {$x-1.32}] [expr {$yb-3.0}] [expr {$x+$wP+1.32}] [expr {$yb+$w+3.0}]
  tap nsd nsc $x [expr {$x+$wP}] $yt [expr {$wn eq "VDDA"}]
  rail $r $wn $yf $yt
  dums $r $yf [expr {$yf + $s*0.5}]
}
gates {Pa1 Pa2} 10 $yPa $yGa
gates {Pb2 Pb1} 10 $yPb $yGb
# P2's drains to the GP bars; GP riser from the cascodes' GP track
liv [lindex $T(Pa2,GP) 0] $yGa $yPa; pcl [lindex $T(Pa2,GP) 0] $yGa
liv [lindex $T(Pb2,GP) 0] $yPb $yGb; pcl [lindex $T(Pb2,GP) 0] $yGb
foreach y [list $yGa $yGb] {pcon $xc $y; v1 $xc $y}
m2v $xc $yLP $yGb
# VDDA taps to the left; IN and X1 tracks right to their risers
m1h $ytA 0.45 $xPr
m1h $ytB 0.45 $xPl
set yINa [expr {$yPa+0.7}]; set yX1a [expr {$yPa+2.1}]
set yINb [expr {2*$ym - $yINa}]; set yX1b [expr {2*$ym - $yX1a}]
trk Pa1 IN $yINa 0.16 $xIN; trk Pb1 IN $yINb $xIN
trk Pa1 X1 $yX1a $xX1; trk Pb1 X1 $yX1b $xX1
foreach y [list $yINa $yINb] {v1 $xIN $y}
foreach y [list $yX1a $yX1b] {v1 $xX1 $y}
m2v $xIN $yINa $yINb   ;# IN riser
m2v $xX1 $yX $yX1b     ;# X1 riser

# --- preset during reset, a strip below the bottom ptap: while PRE is high, MPRE holds IN at VDDA
# and MXR holds X1 at VSSA; MPI/MNI invert PRE on VDDA into MPRE's gate PB. Lone islands (sa = sb
# = 0.34, sd = 0). Upper row, nfets on the ptap above: MNI 0.42/1 {PB VSSA}, MXR 0.42/4 {VSSA X1},
# its X1 strip under the X1 riser. Lower row, in an n-well of its own on VDDA with its ntap below:
# MPI 0.42/0.5 {PB VDDA} under MNI, MPRE 2/0.5 {VDDA IN}, its IN strip under the IN riser. Between
# the rows the PRE poly bar (MNI, MPI, MXR) and PB's li bar to MPRE's gate contact. PRE leaves on
# met1 at the bottom edge; VDDA comes down on met2 at the right edge from the ntap of row yt2.
set yNr -1.5           ;# nfets' diffusion, W 0.42
set yg -2.3            ;# PRE poly bar, PB contact
set yPr -3.1           ;# top of the pfets' diffusion
set ytR -5.9           ;# ntap, VDDA
set yB -6.4            ;# the cell's bottom edge
set xPRE 54.8          ;# PRE's contact and port
set xVD 64.6           ;# VDDA riser
set xI 55.5            ;# the inverter's islands
isl Rn ndiff ndc "" $xI $yNr 0.42 1 1 {PB VSSA}
isl Rx ndiff ndc "" [expr {$xX1-4.51}] $yNr 0.42 4 4 {VSSA X1}
isl Rp pdiff pdc "" $xI [expr {$yPr-0.42}] 0.42 0.5 0.5 {PB VDDA}
isl Rq pdiff pdc "" [expr {$xIN-1.01}] [expr {$yPr-2}] 2 0.5 0.5 {VDDA IN}
R nwell [expr {$xI-0.4}] $yB [expr {$xIN+0.9}] -2.0
tap nsd nsc [expr {$xI-0.2}] [expr {$xIN+0.7}] $ytR
rail Rn VSSA [expr {$yNr+0.42}] $yr1; rail Rx VSSA [expr {$yNr+0.42}] $yr1
rail Rp VDDA [expr {$yPr-0.42}] $ytR; rail Rq VDDA [expr {$yPr-2}] $ytR
# PRE: one poly bar from its contact to MNI's, MPI's and MXR's gates
set gI [lindex $G(Rn) 0]; set gX [lindex $G(Rx) 0]; set gR [lindex $G(Rq) 0]
R poly [expr {$xPRE-0.25}] [expr {$yg-0.25}] [expr {$gX+0.37}] [expr {$yg+0.25}]
R poly $gI $yg [expr {$gI+1}] $yNr
R poly $gI [expr {$yPr+0.13}] [expr {$gI+0.5}] $yg
R poly $gX $yg [expr {$gX+0.37}] $yNr
pcon $xPRE $yg; m1v $xPRE $yB $yg
# PB: MNI's and MPI's drains, straight down, and a li bar to MPRE's gate contact
set xPB [lindex $T(Rn,PB) 0]
liv $xPB $yPr $yNr
R poly $gR [expr {$yPr+0.13}] [expr {$gR+0.5}] [expr {$yg+0.25}]
pcl [expr {$gR+0.25}] $yg
R li [expr {$xPB-0.085}] [expr {$yg-0.085}] [expr {$gR+0.25}] [expr {$yg+0.085}]
# IN and X1: their risers down to the drains
set yIq [expr {$yPr-1}]; set yXr [expr {$yNr+0.21}]
mc $xIN $yIq; v1 $xIN $yIq; m2v $xIN $yIq $yINa
mc $xX1 $yXr; v1 $xX1 $yXr; m2v $xX1 $yXr $yX
# VDDA: the ntap's rail to a riser at the right edge, up to the ntap of row yt2
m1h $ytR [expr {$xIN+0.5}] [expr {$xVD+0.16}]; v1 $xVD $ytR
m2v $xVD $ytR $yt2; v1 $xVD $yt2; m1h $yt2 [expr {$xc+28.2}] [expr {$xVD+0.16}]

# --- n-well of the output mirror, VDDA; taps below, between and above the rows
set xQ [expr {$xc - 28.31}]
R nwell [expr {$xQ-0.5}] [expr {$yt2-0.6}] [expr {$xQ+57.12}] [expr {$yt5+0.6}]
foreach y [list $yt2 $yt3 $yt4 $yt5] {
  tap nsd nsc [expr {$xQ-0.2}] [expr {$xQ+56.82}] $y; m1h $y 0.45 $xQ
}
m1v 0.6 [expr {$ytA-0.15}] [expr {$yt5+0.15}]  ;# VDDA joined on the left

# --- P3DC/P3C lvt 10/2, self-cascodes, long for low DIBL: A B B A, two fingers an island;
# fingers down to a GO bar
set CA {M3D M3D GO M3D M3D}; set CB {M3 M3 IOUT M3 M3}
set C [list $CA $CB $CB $CA]
row C pdiff pdc pfetlvt [expr {$xc - [width 2 2 {*}$C]/2}] $yC 10 2 2 {*}$C
dumt C [expr {$yC+10}] [expr {$yC+10.5}]
gates C 2 $yC $yO1

# --- P3D/P3, 20/1 a finger, 800 um2 a device: 40 finger pairs in two rows; gates up
foreach {r y yt yo pat} [list Qa $yQa $yt3 $yO2 {A B B A} Qb $yQb $yt4 $yO3 {B A A B}] {
  set Q {VDDA VDDA}
  for {set k 0} {$k < 5} {incr k} {
    foreach u $pat {lappend Q [expr {$u eq "A" ? "M3D" : "M3"}] VDDA}
  }
  lappend Q VDDA
  isl $r pdiff pdc "" $xQ $y 20 1 1 $Q
  rail $r VDDA $y $yt
  dums $r $y [expr {$y-0.5}]
  gates $r 1 [expr {$y+20}] $yo
}
foreach y [list $yO1 $yO2 $yO3] {pcon $xGO $y; v1 $xGO $y}
m2v $xGO $yLO $yO3     ;# GO riser
set xM3D [lindex $T(C,M3D) 0]; set xM3 [lindex $T(C,M3) end]
set yCO [expr {$yC+8.05}]; set yCI [expr {$yC+8.85}]
trk C M3D [expr {$yC+0.85}]; trk C M3 [expr {$yC+1.65}]
trk C GO $yCO $xGO; trk C IOUT $yCI [expr {$XR-0.16}]
v1 $xGO $yCO
foreach {n x d} [list M3D $xM3D 0.85 M3 $xM3 1.65] {
  trk Qa $n [expr {$yQa+$d}]; trk Qb $n [expr {$yQb+$d}]
  foreach y [list $yC $yQa $yQb] {v1 $x [expr {$y+$d}]}
  m2v $x [expr {$yC+$d}] [expr {$yQb+$d}]
}

# --- CD, 8 x 28 x 28 MIM, 12.7 pF across P1: one met3 plate on X1 over the devices, met4 top
# plates on IN; the plate to the X1 riser on met3, the top plates to the IN riser on met4
set cx 1.2; set cy 3.0
R m3 0.3 [expr {$cy-0.14}] [expr {$cx+56.98}] [expr {$cy+114.66}]
foreach i {0 1} {
  foreach j {0 1 2 3} {
    set x [expr {$cx + $i*28.84}]; set y [expr {$cy + $j*28.84}]
    R mimcap $x $y [expr {$x+28}] [expr {$y+28}]
    R mimcc [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+27.8}] [expr {$y+27.8}]
  }
}
R m4 $cx $cy [expr {$cx+56.84}] [expr {$cy+114.52}]
set yX1c 30.0
R m3 [expr {$cx+56.9}] [expr {$yX1c-0.5}] [expr {$xX1+0.26}] [expr {$yX1c+0.5}]
v2 $xX1 $yX1c
R m4 [expr {$cx+56.84}] [expr {$ym-0.5}] [expr {$xIN+0.25}] [expr {$ym+0.5}]
pad via3 $xIN $ym 0.16; pad m3 $xIN $ym 0.26; v2 $xIN $ym

# --- ports, in the subcircuit's order; GP and X1 labelled for probes
set i 0
foreach {name x1 y1 x2 y2} [list \
    VDDA 0.45 [expr {$yt5-0.15}] 1.5 [expr {$yt5+0.15}] \
    VSSA 0.45 [expr {$yr1-0.15}] 1.5 [expr {$yr1+0.15}] \
    IN 0 [expr {$yINa-0.15}] 0.5 [expr {$yINa+0.15}] \
    IOUT [expr {$XR-0.5}] [expr {$yCI-0.15}] $XR [expr {$yCI+0.15}] \
    VPED 0 [expr {$yV-0.15}] 0.5 [expr {$yV+0.15}] \
    PRE [expr {$xPRE-0.15}] $yB [expr {$xPRE+0.15}] [expr {$yB+0.5}]] {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  label $name c metal1
  port make [incr i]
}
foreach {name x y} [list GP [expr {$xc+1.5}] $yGPm X1 [expr {($xXp+$xX1)/2}] $yX] {
  box values [f [expr {$x-0.5}]]um [f [expr {$y-0.15}]]um [f [expr {$x+0.5}]]um [f [expr {$y+0.15}]]um
  label $name c metal1
}

file mkdir build/layout
gds write build/layout/gusmir_cmi.gds
quit -noprompt
