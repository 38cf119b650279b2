# gusmir_cmp: two-stage comparator, drawn in Magic on sky130A. Units are um.

source layout/draw.tcl
proc pcon {x y} {pad pc $x $y 0.085; pad li $x $y 0.165}

# An island: gates of the lengths in lens side by side from x, diffusion y to y+w, every
# 0.34 um strip contacted and on li. Leaves strip centres in ::S, gate edges in ::GL, ::GR.
proc isl {diff cont x y w lens} {
  set ::S {}; set ::GL {}; set ::GR {}
  set xx $x
  foreach l $lens {
    lappend ::S [expr {$xx + 0.17}]
    lappend ::GL [expr {$xx + 0.34}]
    lappend ::GR [expr {$xx + 0.34 + $l}]
    set xx [expr {$xx + 0.34 + $l}]
  }
  lappend ::S [expr {$xx + 0.17}]
  R $diff $x $y [expr {$xx + 0.34}] [expr {$y + $w}]
  foreach c $::S {
    R $cont [expr {$c - 0.085}] [expr {$y + 0.06}] [expr {$c + 0.085}] [expr {$y + $w - 0.06}]
    liv $c [expr {$y - 0.03}] [expr {$y + $w + 0.03}]
  }
  foreach a $::GL b $::GR {R poly $a [expr {$y - 0.13}] $b [expr {$y + $w + 0.13}]}
}
# A dummy gate k of the last island tied to the rail at yr: its contact d past the diffusion
# edge ye on side s (+1 up, -1 down; d 0.275 from ndiff, 0.32 from pdiff), li from there to the rail.
proc dtie {k ye s yr {d 0.275}} {
  set a [lindex $::GL $k]; set b [lindex $::GR $k]; set m [expr {($a + $b) / 2.0}]
  R poly $a $ye $b [expr {$ye + $s * ($d + 0.165)}]
  pcon $m [expr {$ye + $s * $d}]
  R li [expr {$m - 0.165}] [expr {$ye + $s * $d}] [expr {$m + 0.165}] $yr
}
# strip k of the last island to the rail at yr on li, from the diffusion edge ye
proc srail {k ye yr} {liv [lindex $::S $k] $ye $yr}
# the outer strip of end dummy k (0 or the last) joined to its gate contact's li, to the rail
proc rail_band {k ye yr} {
  set m [expr {([lindex $::GL $k] + [lindex $::GR $k]) / 2.0}]
  set o [lindex $::S [expr {$k == 0 ? 0 : $k + 1}]]
  set x1 [expr {min($o - 0.085, $m - 0.165)}]; set x2 [expr {max($o + 0.085, $m + 0.165)}]
  R li $x1 [expr {$ye + ($yr < $ye ? 0.03 : -0.03)}] $x2 $yr
}
# a tap strip with its li and m1 rail
proc tap {tp tc x1 x2 y} {
  R $tp $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
  R $tc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
  R li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
  R mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
  m1h $y $x1 $x2
}

# A VBN-unit island (W=2 L=4) at x, diffusion from y; the bar on side s (+1 above, -1 below),
# the rail yr on the other. gates: U (to the bar) or D (dummy to the rail); nets: the five strips,
# VSSA ones go to the rail.
proc unit_isl {x y s yr gates nets} {
  isl ndiff ndc $x $y 2 {4 4 4 4}
  set ybar [expr {$s > 0 ? $y + 2 : $y}]       ;# diffusion edge towards the bar
  set yrl  [expr {$s > 0 ? $y : $y + 2}]       ;# and towards the rail
  set ybe  [expr {$s > 0 ? $y + 2.4 : $y - 0.4}] ;# the bar's near edge
  foreach g $gates k {0 1 2 3} {
    if {$g eq "U"} {
      R poly [lindex $::GL $k] $ybar [lindex $::GR $k] $ybe
    } else {
      dtie $k $yrl [expr {-$s}] $yr
    }
  }
  foreach n $nets k {0 1 2 3 4} {
    if {$n eq "VSSA"} {srail $k $yrl $yr}
  }
}

load gusmir_cmp
set xL 1.0                     ;# left islands
set WI 17.7                    ;# a four-gate island of L=4
set G  6.4                     ;# gap between the islands: M8 and M6 in the load row, M9 in B4
set xR [expr {$xL + $WI + $G}] ;# right islands
set xc [expr {$xL + $WI + $G / 2.0}]
set Wc [expr {$xR + $WI + 0.8}]
set yt0 0.3; set yB1 1.2; set yB2 4.5; set yt1 7.4
set yB3 8.3; set yB4 11.6; set yt2 14.5
set yp 16.25                   ;# input pair, W=2
set yq [expr {$yp + 2}]        ;# its top
set yl [expr {$yq + 2.2}]      ;# load, M6, M8
set yt3 [expr {$yl + 1.95}]    ;# ntap
set ytop [expr {$yt3 + 0.5}]

# --- taps and rails: substrate on VSSA, n-well on VDDA
foreach y [list $yt0 $yt1 $yt2] {tap psd psc 0.9 [expr {$Wc - 0.2}] $y}
R m1 [expr {$Wc - 0.6}] [expr {$yt0 - 0.15}] [expr {$Wc - 0.2}] [expr {$yt2 + 0.15}]
R nwell [expr {$xL - 0.3}] [expr {$yq + 1.3}] [expr {$xR + $WI + 0.3}] $ytop
tap nsd nsc $xL [expr {$xR + $WI}] $yt3

# --- VBN units: tail M5 (4 islands of 2), sink M7 (2 of 2), M10 (1); bars on VBN
set sV {VSSA VSSA TAIL VSSA VSSA}
unit_isl $xL $yB1 1 $yt0 {D U U D} $sV                     ;# M5
unit_isl $xR $yB1 1 $yt0 {D U U D} $sV                     ;# M5
unit_isl $xL $yB2 -1 $yt1 {D U U D} $sV                    ;# M5
unit_isl $xR $yB2 -1 $yt1 {D U U D} $sV                    ;# M5
unit_isl $xR $yB3 1 $yt1 {D U U D} {VSSA VSSA OUT2 VSSA VSSA}   ;# M7
unit_isl $xR $yB4 -1 $yt2 {D U U D} {VSSA VSSA OUT2 VSSA VSSA}  ;# M7
unit_isl $xL $yB4 -1 $yt2 {D D U D} {VSSA VSSA VSSA NS VSSA}    ;# M10
set sM10 $::S
R li [expr {[lindex $sM10 0] - 0.085}] [expr {$yB4 + 2.03}] [expr {[lindex $sM10 2] + 0.085}] $yt2
foreach yb {3.85 10.95} {
  R poly 0.2 [expr {$yb - 0.25}] [expr {$xR + $WI}] [expr {$yb + 0.25}]
  pcon 0.45 $yb; mc 0.45 $yb
}
R m1 0.3 3.7 0.6 11.1                                       ;# VBN, both bars
m1h 3.85 0 0.6
# TAIL: the M5 islands' middle strips on m1, up to the pair on metal2
set xsl [expr {$xL + 8.85}]; set xsr [expr {$xR + 8.85}]
set xtail 11.86                ;# a TAIL strip of the pair's second island
foreach y {2.2 5.5} {
  m1h $y [expr {$xsl - 0.16}] [expr {$xsr + 0.16}]
  mc $xsl $y; mc $xsr $y; v1 $xtail $y
}
# OUT2: M7's middle strips joined across the bar on li, to the centre on m1
liv $xsr [expr {$yB3 + 2}] $yB4
set xo2 [expr {$xc + 0.1}]     ;# OUT2 on metal2
set xout [expr {$xc - 0.69}]   ;# OUT on metal2
m1h 12.6 [expr {$xo2 - 0.16}] [expr {$xsr + 0.16}]
mc $xsr 12.6; v1 $xo2 12.6

# --- M9 (W=1 L=1) between the B4 islands: NS, gate OUT2, OUT
isl ndiff ndc [expr {$xc - 2.2}] 12.6 1 {1}
set sM9 $::S
set g9 [expr {([lindex $::GL 0] + [lindex $::GR 0]) / 2.0}]
R poly [lindex $::GL 0] 13.6 [lindex $::GR 0] 14.04
pcon $g9 13.875; mc $g9 13.875
m1h 13.875 [expr {$g9 - 0.16}] [expr {$xo2 + 0.16}]; v1 $xo2 13.875
mc $xout 13.1; v1 $xout 13.1                                   ;# OUT
m1h 13.1 [expr {[lindex $sM10 3] - 0.16}] [expr {[lindex $sM9 0] + 0.16}]   ;# NS
foreach x [list [lindex $sM10 3] [lindex $sM9 0]] {mc $x 13.1}

# --- input pair: four islands of two fingers, W=2 L=1, A A | B B | B B | A A (A = M1, B = M2):
# each island D X X D, drain in the middle, TAIL beside the dummies; OUT and OUT2's wires over a B
set xq 4.25
set sA {}; set sB {}; set sT {}; set gA {}; set gB {}
foreach k {0 1 2 3} dev {A B B A} {
  isl ndiff ndc [expr {$xq + $k * 6.1}] $yp 2 {1 1 1 1}   ;# VSSA TAIL drain TAIL VSSA
  dtie 0 $yp -1 $yt2; dtie 3 $yp -1 $yt2
  rail_band 0 $yp $yt2; rail_band 3 $yp $yt2
  lappend s$dev [lindex $::S 2]
  lappend sT [lindex $::S 1] [lindex $::S 3]
  lappend g$dev [lindex $::GL 1] [lindex $::GR 2]
}
# INP: each A island's gates on a short poly bridge below it, the two joined on metal3 (a poly
# bar under the whole row would put 3 fF more on INP); INM bar above, over the B islands
set yi [expr {$yp - 0.65}]
foreach {a b} $gA x $sA {
  R poly $a [expr {$yp - 0.9}] $b [expr {$yp - 0.4}]
  foreach {g h} [list $a [expr {$a + 1}] [expr {$b - 1}] $b] {R poly $g [expr {$yp - 0.4}] $h $yp}
  pcon $x $yi; mc $x $yi; v1 $x $yi; v2 $x $yi
}
R m3 0 [expr {$yi - 0.15}] [expr {[lindex $sA 1] + 0.17}] [expr {$yi + 0.15}]   ;# INP on metal3
set xb1 [lindex $gB 0]; set xb2 [lindex $gB 3]
R poly $xb1 [expr {$yq + 0.55}] $xb2 [expr {$yq + 1.05}]
foreach {a b} $gB {R poly $a [expr {$yq + 0.13}] $b [expr {$yq + 0.55}]}
set xinm [expr {$xb1 + 0.18}]
pcon $xinm [expr {$yq + 0.8}]; mc $xinm [expr {$yq + 0.8}]
m1h [expr {$yq + 0.8}] 0 $xinm                                ;# INM
# TAIL: the eight strips beside the dummies, down to M5 on metal2
set yT [expr {$yp + 1}]
m1h $yT [expr {[lindex $sT 0] - 0.16}] [expr {[lindex $sT end] + 0.16}]
foreach x $sT {mc $x $yT}
v1 $xtail $yT; m2v $xtail 2.2 $yT
# N1 up on li to the N1 line
foreach x $sA {liv $x $yq [expr {$yq + 0.47}]; mc $x [expr {$yq + 0.3}]}
# OUT1 up on li and m1 to the OUT1 line
foreach x $sB {
  liv $x $yq [expr {$yq + 1.18}]; mc $x [expr {$yq + 1.05}]
  R m1 [expr {$x - 0.16}] [expr {$yq + 0.89}] [expr {$x + 0.16}] [expr {$yq + 1.8}]
}

# --- load: D A B D | D B A D, W=1 L=4 a finger; A = M3 (diode), B = M4; gates on N1
foreach x [list $xL $xR] n {1 2} {
  isl pdiff pdc $x $yl 1 {4 4 4 4}
  set sL$n $::S; set gL${n}l $::GL; set gL${n}r $::GR
  dtie 0 [expr {$yl + 1}] 1 $yt3 0.32; dtie 3 [expr {$yl + 1}] 1 $yt3 0.32
  rail_band 0 [expr {$yl + 1}] $yt3; rail_band 3 [expr {$yl + 1}] $yt3; srail 2 [expr {$yl + 1}] $yt3
}
# N1 bars under A and B of each island, contacted beside the diode's drain strip
set yn [expr {$yq + 1.65}]                                      ;# N1 bars' and OUT1 line's centre
foreach gl [list $gL1l $gL2l] gr [list $gL1r $gL2r] {
  R poly [lindex $gl 1] [expr {$yn - 0.25}] [lindex $gr 2] [expr {$yn + 0.25}]
  foreach k {1 2} {R poly [lindex $gl $k] [expr {$yn + 0.25}] [lindex $gr $k] $yl}
}
set xn1a [lindex $sL1 1]; set xn1b [lindex $sL2 3]
pcon [expr {$xn1a + 0.34}] $yn; pcon [expr {$xn1b - 0.34}] $yn
R li [expr {$xn1a - 0.085}] [expr {$yn - 0.165}] [expr {$xn1a + 0.505}] [expr {$yn + 0.165}]
R li [expr {$xn1b - 0.505}] [expr {$yn - 0.165}] [expr {$xn1b + 0.085}] [expr {$yn + 0.165}]
# N1 line on m1: the load's diode drains down on li
foreach x [list $xn1a $xn1b] {liv $x [expr {$yq + 0.215}] $yl; mc $x [expr {$yq + 0.3}]}
m1h [expr {$yq + 0.3}] [expr {$xn1a - 0.16}] [expr {$xn1b + 0.16}]
# OUT1 line on m1 under the load: load drains, pair drains, M6's gate
set xo1a [lindex $sL1 3]; set xo1b [lindex $sL2 1]
foreach x [list $xo1a $xo1b] {liv $x [expr {$yn - 0.085}] $yl; mc $x $yn}
m1h $yn [expr {min([lindex $sB 0], $xo1a) - 0.16}] [expr {$xo1b + 0.16}]

# --- M8 (pfet W=1 L=1): VDDA, gate OUT2, OUT; M6 (pfet W=0.42 L=2): OUT2, gate OUT1, VDDA
set yg [expr {$yl - 0.32}]                                     ;# their gate contacts
isl pdiff pdc [expr {$xc - 2.2}] $yl 1 {1}
set sM8 $::S; set g8 [expr {([lindex $::GL 0] + [lindex $::GR 0]) / 2.0}]
R poly [lindex $::GL 0] [expr {$yg - 0.165}] [lindex $::GR 0] $yl
pcon $g8 $yg
srail 0 [expr {$yl + 1}] $yt3
mc $xout [expr {$yl + 0.5}]; v1 $xout [expr {$yl + 0.5}]; m2v $xout 13.1 $ytop   ;# OUT, to the top edge
isl pdiff pdc [expr {$xo2 - 0.17}] $yl 0.42 {2}
set sM6 $::S; set g6 [expr {([lindex $::GL 0] + [lindex $::GR 0]) / 2.0}]
R poly [lindex $::GL 0] [expr {$yg - 0.165}] [lindex $::GR 0] $yl
pcon $g6 $yg; mc $g6 $yg                                       ;# OUT1
srail 1 [expr {$yl + 0.42}] $yt3
# OUT2: M8's gate to M6's drain on li, down to M9 and M7 on metal2
R li [expr {$g8 - 0.165}] [expr {$yl - 0.65}] [expr {$xo2 + 0.085}] [expr {$yl - 0.48}]
R li [expr {$g8 - 0.165}] [expr {$yl - 0.65}] [expr {$g8 + 0.165}] [expr {$yg + 0.165}]
liv $xo2 [expr {$yl - 0.65}] $yl
mc $xo2 [expr {$yl + 0.21}]; v1 $xo2 [expr {$yl + 0.21}]; m2v $xo2 12.6 [expr {$yl + 0.21}]

# --- ports, in the subcircuit's order
set i 0
foreach {name layer x1 y1 x2 y2} [list \
    VDDA metal1 $xL [expr {$yt3 - 0.15}] [expr {$xL + 0.6}] [expr {$yt3 + 0.15}] \
    VSSA metal1 1.0 0.15 1.6 0.45 \
    INP metal3 0 [expr {$yi - 0.15}] 0.3 [expr {$yi + 0.15}] \
    INM metal1 0 [expr {$yq + 0.65}] 0.3 [expr {$yq + 0.95}] \
    OUT metal2 [expr {$xout - 0.15}] [expr {$ytop - 0.3}] [expr {$xout + 0.15}] $ytop \
    VBN metal1 0 3.7 0.3 4.0] {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  label $name c $layer
  port make [incr i]
}

file mkdir build/layout
gds write build/layout/gusmir_cmp.gds
quit -noprompt
