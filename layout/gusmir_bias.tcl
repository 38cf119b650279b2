# gusmir_bias: bias bank layout, sky130A. Writes build/layout/gusmir_bias.gds.

drc off
load gusmir_bias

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
# Gate k of the last island tied to the rail at yr: its contact d past the diffusion edge ye on
# side s (+1 up, -1 down; d 0.275 from ndiff, 0.32 from pdiff), li from there to the rail.
proc dtie {k ye s yr {d 0.275}} {
  set a [lindex $::GL $k]; set b [lindex $::GR $k]; set m [expr {($a + $b) / 2.0}]
  R poly $a $ye $b [expr {$ye + $s * ($d + 0.165)}]
  pcon $m [expr {$ye + $s * $d}]
  R li [expr {$m - 0.165}] [expr {$ye + $s * $d}] [expr {$m + 0.165}] $yr
}
proc srail {k ye yr} {liv [lindex $::S $k] $ye $yr}
proc tap {tp tc x1 x2 y} {
  R $tp $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
  R $tc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
  R li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
  R mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
  m1h $y $x1 $x2
}
# A unit island (W=2 L=4) at x, diffusion from y; the VBN bar on side s (+1 above, -1 below),
# the rail yr on the other. gates: U (to the bar), D (dummy to the rail) or P (to a poly bridge
# on the rail side, contacted over strip 2: the MD diodes); nets: the five strips, VSSA ones to
# the rail.
proc unit_isl {x y s yr gates nets} {
  isl ndiff ndc $x $y 2 {4 4 4 4}
  set ybar [expr {$s > 0 ? $y + 2 : $y}]
  set yrl  [expr {$s > 0 ? $y : $y + 2}]
  set ybe  [expr {$s > 0 ? $y + 2.4 : $y - 0.4}]
  foreach g $gates k {0 1 2 3} {
    switch $g {
      U {R poly [lindex $::GL $k] $ybar [lindex $::GR $k] $ybe}
      D {dtie $k $yrl [expr {-$s}] $yr}
    }
  }
  if {[lsearch $gates P] >= 0} {
    set t [expr {-$s}]
    R poly [lindex $::GL 1] [expr {$yrl + $t * 0.13}] [lindex $::GR 2] [expr {$yrl + $t * 0.44}]
    R poly [lindex $::GL 1] $yrl [lindex $::GR 1] [expr {$yrl + $t * 0.13}]
    R poly [lindex $::GL 2] $yrl [lindex $::GR 2] [expr {$yrl + $t * 0.13}]
    pcon [lindex $::S 2] [expr {$yrl + $t * 0.275}]
    liv [lindex $::S 2] $yrl [expr {$yrl + $t * 0.275}]
  }
  foreach n $nets k {0 1 2 3 4} {
    if {$n eq "VSSA"} {srail $k $yrl $yr}
  }
}

set WI 17.7                   ;# a four-gate island of L=4
set P 18.2                    ;# island pitch in a row
set x0 1.0
set yt0 0.3; set yA 1.2; set yB 4.5; set yt1 7.4
set ybar 3.85                 ;# VBN bar, 3.6 to 4.1
set xend [expr {$x0 + 4 * $P + $WI}]

# ---- rails: ptap below row A and above row B, joined at the left end ----
foreach y [list $yt0 $yt1] {tap psd psc 0.9 [expr {$xend + 0.4}] $y}
R m1 0.9 [expr {$yt0 - 0.15}] 1.2 [expr {$yt1 + 0.15}]

# ---- row A: the stack, VSSA MS1 s1 MS2 s2 | s2 MS3 s3 MS4 s4 | ... | s8 MS9 s9 MS10 PD ----
set lo {VSSA s2 s4 s6 s8}
set hi {s2 s4 s6 s8 PD}
set stackL {}; set stackR {}
foreach k {0 1 2 3 4} {
  set n1 [lindex $lo $k]; set n2 [lindex $hi $k]
  unit_isl [expr {$x0 + $k * $P}] $yA 1 $yt0 {D U U D} [list VSSA $n1 mid $n2 VSSA]
  lappend stackL [lindex $::S 1]; lappend stackR [lindex $::S 3]
}
# s2 .. s8 from one island's right end to the next one's left end, PD on to MPA
foreach k {0 1 2 3} {
  set a [lindex $stackR $k]; set b [lindex $stackL [expr {$k + 1}]]
  m1h 2.2 [expr {$a - 0.16}] [expr {$b + 0.16}]; mc $a 2.2; mc $b 2.2
}
set xPD [lindex $stackR 4]

# ---- row B: MD1-2, MD3-4, MB0, MD5-6, MB0C ----
set vped {}
foreach k {0 1 3} {
  unit_isl [expr {$x0 + $k * $P}] $yB -1 $yt1 {D P P D} {VSSA VSSA VPED VSSA VSSA}
  lappend vped [lindex $::S 2]
}
unit_isl [expr {$x0 + 2 * $P}] $yB -1 $yt1 {D U D D} {VSSA VSSA VBN VSSA VSSA}
set xb0 [lindex $::S 2]
liv $xb0 $ybar $yB; pcon $xb0 $ybar                           ;# MB0 diode: drain to the bar
R poly 0.2 [expr {$ybar - 0.25}] $xend [expr {$ybar + 0.25}]  ;# VBN bar
pcon 0.45 $ybar; mc 0.45 $ybar; m1h $ybar 0 0.6               ;# VBN port

# MB0C, W=8 L=1 drawn across: source (VBN) below, drain (IREF) above, gate to the drain
set xC [expr {$x0 + 4 * $P + 1.0}]; set yC $yB
R ndiff $xC $yC [expr {$xC + 8}] [expr {$yC + 1.68}]
foreach yy [list [expr {$yC + 0.17}] [expr {$yC + 1.51}]] {
  R ndc [expr {$xC + 0.14}] [expr {$yy - 0.085}] [expr {$xC + 7.86}] [expr {$yy + 0.085}]
  R li [expr {$xC + 0.03}] [expr {$yy - 0.085}] [expr {$xC + 7.97}] [expr {$yy + 0.085}]
}
R poly [expr {$xC - 0.13}] [expr {$yC + 0.34}] [expr {$xC + 8.465}] [expr {$yC + 1.34}]
pcon [expr {$xC + 8.3}] [expr {$yC + 0.84}]
R li [expr {$xC + 8.135}] [expr {$yC + 0.84}] [expr {$xC + 8.465}] [expr {$yC + 1.595}]
R li [expr {$xC + 7.0}] [expr {$yC + 1.425}] [expr {$xC + 8.465}] [expr {$yC + 1.595}]
liv [expr {$xC + 1.0}] $ybar [expr {$yC + 0.255}]; pcon [expr {$xC + 1.0}] $ybar   ;# source to VBN
mc [expr {$xC + 4.0}] [expr {$yC + 1.51}]; m1h [expr {$yC + 1.51}] [expr {$xC + 3.0}] [expr {$xC + 5.0}]  ;# IREF

# ---- MPA, MPB: D A B D, W=4 L=4, in an n-well of their own ----
set xP [expr {$xend + 1.5}]; set yP 2.3
isl pdiff pdc $xP $yP 4 {4 4 4 4}           ;# VDDA PD VDDA VPED VDDA
set yN [expr {$yP + 4 + 0.95}]
dtie 0 [expr {$yP + 4}] 1 $yN 0.32; dtie 3 [expr {$yP + 4}] 1 $yN 0.32
foreach k {0 2 4} {srail $k [expr {$yP + 4}] $yN}
R poly [lindex $::GL 1] [expr {$yP - 0.8}] [lindex $::GR 2] [expr {$yP - 0.3}]   ;# PD bar
foreach k {1 2} {R poly [lindex $::GL $k] [expr {$yP - 0.3}] [lindex $::GR $k] $yP}
set xpa [lindex $::S 1]; set xpb [lindex $::S 3]
pcon [expr {$xpa + 0.34}] [expr {$yP - 0.55}]
R li [expr {$xpa - 0.085}] [expr {$yP - 0.715}] [expr {$xpa + 0.505}] [expr {$yP - 0.385}]
liv $xpa [expr {$yP - 0.715}] $yP                              ;# MPA diode
R nwell [expr {$xP - 0.6}] 1.1 [expr {$xP + $WI + 0.6}] [expr {$yN + 0.6}]
tap nsd nsc $xP [expr {$xP + $WI}] $yN
# PD: MS10's drain to MPA's; VPED: the MD drains, MPB's drain
m1h 2.2 [expr {$xPD - 0.16}] [expr {$xpa + 0.16}]; mc $xPD 2.2; mc $xpa 2.6
R m1 [expr {$xpa - 0.16}] 2.2 [expr {$xpa + 0.16}] 2.76
m1h 5.5 [expr {[lindex $vped 0] - 0.16}] [expr {$xpb + 0.16}]
foreach x [concat $vped $xpb] {mc $x 5.5}

# ---- ports ----
proc pin {name layer x1 y1 x2 y2 idx} {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  label $name c $layer
  port make $idx
}
pin VDDA metal1 $xP [expr {$yN - 0.15}] [expr {$xP + 1}] [expr {$yN + 0.15}] 1
pin VSSA metal1 1.0 [expr {$yt0 - 0.15}] 2.0 [expr {$yt0 + 0.15}] 2
pin IREF metal1 [expr {$xC + 3.0}] [expr {$yC + 1.36}] [expr {$xC + 5.0}] [expr {$yC + 1.66}] 3
pin VPED metal1 [expr {[lindex $vped 0] - 0.16}] 5.35 [expr {[lindex $vped 0] + 0.84}] 5.65 4
pin VBN metal1 0 [expr {$ybar - 0.15}] 0.3 [expr {$ybar + 0.15}] 5

select top cell
file mkdir build/layout
gds write build/layout/gusmir_bias.gds
quit -noprompt
