# gusmir_cmp: two-stage comparator, drawn in Magic on sky130A. Units are um.
# Matching: input pair M1/M2 in one row, D A B B A D (A = M1, B = M2), tail source shared,
# common centroid. Load M3/M4 the same way, D A B B A D (A = M3, B = M4). Dummies have every
# terminal on the rail (nfet on VSSA, pfet on VDDA); LVS drops them. M5, M7 and M10 are
# 13 fingers W=2 L=4, the bias bank's unit, in two rows on one VBN gate bar.
# Rows, bottom up: ptap VSSA; M5 x6, M10; VBN bar; M5 x2, M7 x4; ptap VSSA;
# input pair, M9; n-well: load, M6, M8; ntap VDDA.
# Wiring on the high-impedance nodes: OUT1 3.8 fF, OUT2 4.9 fF; extracted.

# Source/drain strips are 0.34 wide: a 0.17 contact, 0.085 to the gate on each side.
proc f {v} {format %.3f $v}
proc R {layer x1 y1 x2 y2} {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  paint $layer
}
# terminal k centre and gate k left edge of a row drawn from x with gate length l
proc tx {x l k} {expr {$x + 0.17 + $k*($l + 0.34)}}
proc gx {x l k} {expr {$x + 0.34 + $k*($l + 0.34)}}
# a row of n fingers sharing diffusion: contacts and li on every terminal, poly 0.13 past diff
proc mos {diff cont x y w l n} {
  R $diff $x $y [expr {$x + $n*($l + 0.34) + 0.34}] [expr {$y + $w}]
  for {set k 0} {$k <= $n} {incr k} {
    set c [tx $x $l $k]
    R $cont [expr {$c - 0.085}] [expr {$y + 0.06}] [expr {$c + 0.085}] [expr {$y + $w - 0.06}]
    R li [expr {$c - 0.085}] [expr {$y - 0.03}] [expr {$c + 0.085}] [expr {$y + $w + 0.03}]
  }
  for {set k 0} {$k < $n} {incr k} {
    set g [gx $x $l $k]
    R poly $g [expr {$y - 0.13}] [expr {$g + $l}] [expr {$y + $w + 0.13}]
  }
}
proc liv {x y1 y2} {R li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2}
proc m1h {y x1 x2} {R m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]}
proc m2v {x y1 y2} {R m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}
proc pad {layer x y h} {R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}
proc mc {x y} {pad mcon $x $y 0.085; pad m1 $x $y 0.16}
proc v1 {x y} {pad via $x $y 0.13; pad m1 $x $y 0.16; pad m2 $x $y 0.16}
proc pcon {x y} {pad pc $x $y 0.085; pad li $x $y 0.165; mc $x $y}
# a tap strip with its li and m1 rail
# a one-finger dummy at x: gate stub from py1 to py2 with its contact at pcy, strapped on li to
# both diffusion terminals, which run on li from ya to yb (the rail's tap row)
proc dummy {diff cont x y w l py1 py2 pcy ya yb} {
  mos $diff $cont $x $y $w $l 1
  R poly [gx $x $l 0] $py1 [expr {[gx $x $l 0] + $l}] $py2
  pad pc [expr {$x + $l / 2.0 + 0.34}] $pcy 0.085
  R li [expr {$x + 0.085}] [expr {$pcy - 0.165}] [expr {$x + $l + 0.595}] [expr {$pcy + 0.165}]
  foreach k {0 1} {liv [tx $x $l $k] $ya $yb}
}
proc tap {tp tc x1 x2 y} {
  R $tp $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
  R $tc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
  R li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
  R mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
  m1h $y $x1 $x2
}

load gusmir_cmp
set xb 1.0             ;# left edge of the rows
set Wc [expr {$xb + 33.3}]
set yt1 0.3            ;# bottom ptap, VSSA
set yb1 1.1            ;# bias row 1
set yb2 4.2            ;# bias row 2
set yt2 6.9            ;# middle ptap, VSSA
set yp 8.4             ;# input pair
set yl 14.8            ;# load, M6, M8
set yt3 17.45          ;# ntap, VDDA

# --- taps and rails; substrate on VSSA, n-well on VDDA
tap psd psc 0.2 [expr {$Wc - 0.2}] $yt1
tap psd psc 0.2 [expr {$Wc - 0.2}] $yt2
R nwell [expr {$xb - 0.3}] 13.6 [expr {$xb + 33.06}] 17.93
tap nsd nsc [expr {$xb - 0.1}] [expr {$xb + 32.76}] $yt3
R m1 [expr {$Wc - 0.6}] [expr {$yt1 - 0.15}] [expr {$Wc - 0.2}] [expr {$yt2 + 0.15}] ;# VSSA rails joined

# --- tail M5 (8 fingers), sink M7 (4), M10 (1): W=2 L=4 a finger, copies of the bias unit
mos ndiff ndc $xb $yb1 2 4 7   ;# VSSA TAIL ... VSSA NS: M5 x6, M10
mos ndiff ndc $xb $yb2 2 4 6   ;# VSSA TAIL VSSA OUT2 ... VSSA: M5 x2, M7 x4
R poly [expr {$xb - 0.7}] 3.4 [expr {[gx $xb 4 6] + 4}] 3.9   ;# VBN bar
for {set k 0} {$k < 7} {incr k} {R poly [gx $xb 4 $k] 3.1 [expr {[gx $xb 4 $k] + 4}] 3.4}
for {set k 0} {$k < 6} {incr k} {R poly [gx $xb 4 $k] 3.9 [expr {[gx $xb 4 $k] + 4}] 4.2}
pcon [expr {$xb - 0.45}] 3.65
m1h 3.65 0 [expr {$xb - 0.29}]                                  ;# VBN
foreach k {0 2 4 6} {liv [tx $xb 4 $k] $yt1 $yb1; liv [tx $xb 4 $k] 6.2 $yt2}
set xtail [tx $xb 4 3]          ;# TAIL on metal2, up to the pair
m1h 2.15 [expr {[tx $xb 4 1] - 0.16}] [expr {[tx $xb 4 5] + 0.16}]
foreach k {1 3 5} {mc [tx $xb 4 $k] 2.15}
m1h 4.65 [expr {[tx $xb 4 1] - 0.16}] [expr {$xtail + 0.16}]
mc [tx $xb 4 1] 4.65
set xo2 [expr {$xb + 29.0}]     ;# OUT2 on metal2, up to M6 and the inverter
m1h 5.75 [expr {[tx $xb 4 3] - 0.16}] [expr {$xo2 + 0.16}]
foreach k {3 5} {mc [tx $xb 4 $k] 5.75}
v1 $xtail 2.15; v1 $xtail 4.65
set xns [tx $xb 4 7]            ;# NS on metal2, up to M9
mc $xns 2.15; v1 $xns 2.15

# --- input pair, D | A B B A | D: W=4 L=1 a finger, 2 a side (W=8 nf=2); A = M1, B = M2
set xp [expr {$xb + 10.95}]
mos ndiff ndc $xp $yp 4 1 4    ;# N1 TAIL OUT1 TAIL N1
R poly [gx $xp 1 0] 7.55 [expr {[gx $xp 1 3] + 1}] 8.05        ;# INP bar, A fingers
foreach k {0 3} {R poly [gx $xp 1 $k] 8.05 [expr {[gx $xp 1 $k] + 1}] 8.4}
R poly [gx $xp 1 1] 12.75 [expr {[gx $xp 1 2] + 1}] 13.25     ;# INM bar, B fingers
foreach k {1 2} {R poly [gx $xp 1 $k] 12.4 [expr {[gx $xp 1 $k] + 1}] 12.75}
set xc [tx $xp 1 2]            ;# centre line, OUT1
pcon $xc 7.8;  m1h 7.8 0 [expr {$xc + 0.16}]
pcon $xc 13.0; m1h 13.0 0 [expr {$xc + 0.16}]
m1h 9.05 [expr {[tx $xp 1 1] - 0.16}] [expr {[tx $xp 1 3] + 0.16}]
foreach k {1 3} {mc [tx $xp 1 $k] 9.05}
v1 $xtail 9.05; m2v $xtail 2.15 9.05
set xn1 [tx $xp 1 0]
m1h 11.75 [expr {$xn1 - 0.16}] [expr {[tx $xp 1 4] + 0.16}]
foreach k {0 4} {mc [tx $xp 1 $k] 11.75}
mc $xc 10.4; v1 $xc 10.4
# dummies W=4 L=1: gate, drain and source on the middle ptap (VSSA)
foreach xd [list [expr {$xp - 1.95}] [expr {$xp + 5.97}]] {
  dummy ndiff ndc $xd $yp 4 1 7.55 8.4 7.8 $yt2 $yp
}

# --- load, D | A B B A | D: W=1 L=4 a finger, 2 a side (W=2 L=4); A = M3 (diode), B = M4
set xl [expr {$xb + 4.95}]
mos pdiff pdc $xl $yl 1 4 4    ;# N1 VDDA OUT1 VDDA N1
R poly [gx $xl 4 0] 14.0 [expr {[gx $xl 4 3] + 4}] 14.5        ;# gate bar, N1
for {set k 0} {$k < 4} {incr k} {R poly [gx $xl 4 $k] 14.5 [expr {[gx $xl 4 $k] + 4}] $yl}
foreach k {1 3} {liv [tx $xl 4 $k] $yl $yt3}
pcon $xn1 14.25; v1 $xn1 14.25
m1h 15.3 [expr {[tx $xl 4 0] - 0.16}] [expr {[tx $xl 4 4] + 0.16}]
foreach k {0 4} {mc [tx $xl 4 $k] 15.3}
v1 $xn1 15.3; v1 $xn1 11.75; m2v $xn1 11.75 15.3
liv $xc 14.08 $yl; mc $xc 14.25; v1 $xc 14.25; m2v $xc 10.4 14.25   ;# OUT1, pair to load
# dummies W=1 L=4: gate, drain and source on the ntap (VDDA)
foreach xd [list $xb [expr {$xb + 22.92}]] {
  dummy pdiff pdc $xd $yl 1 4 15.8 16.6 16.35 $yl $yt3
}

# --- second stage M6, pfet W=0.42 L=2: gate OUT1, drain OUT2
set x6 [expr {$xb + 28.0}]
mos pdiff pdc $x6 $yl 0.42 2 1
R poly [gx $x6 2 0] 14.0 [expr {[gx $x6 2 0] + 2}] $yl
set xg6 [expr {[gx $x6 2 0] + 1}]
pcon $xg6 14.25
m1h 14.25 [expr {$xc - 0.16}] [expr {$xg6 + 0.16}]              ;# OUT1
liv [tx $x6 2 0] $yl $yt3
liv [tx $x6 2 1] 13.35 $yl

# --- output inverter: M8 (pfet W=1 L=1) over M9 (nfet W=1 L=1) on one gate; M10 starves M9
set xi [expr {$xb + 31.08}]
mos pdiff pdc $xi $yl 1 1 1    ;# OUT VDDA
mos ndiff ndc $xi 11.4 1 1 1   ;# OUT NS
R poly [gx $xi 1 0] 12.4 [expr {[gx $xi 1 0] + 1}] $yl
set xgi [expr {[gx $xi 1 0] + 0.5}]
liv [tx $xi 1 1] $yl $yt3
liv [tx $xi 1 0] 12.4 $yl
pcon $xgi 13.5
m1h 13.5 [expr {$xo2 - 0.16}] [expr {$xgi + 0.16}]              ;# OUT2
mc [tx $x6 2 1] 13.5
v1 $xo2 13.5; v1 $xo2 5.75; m2v $xo2 5.75 13.5
mc [tx $xi 1 1] 11.9; v1 $xns 11.9; m2v $xns 2.15 11.9            ;# NS
m1h 11.9 [expr {$xns - 0.16}] [expr {[tx $xi 1 1] + 0.16}]
mc [tx $xi 1 0] 12.9
m1h 12.9 [expr {[tx $xi 1 0] - 0.16}] $Wc                           ;# OUT

# --- ports, in the subcircuit's order
set i 0
foreach {name x1 y1 x2 y2} [list \
    VDDA [expr {$xb - 0.1}] 17.3 [expr {$xb + 0.5}] 17.6 \
    VSSA 0.2 0.15 0.8 0.45 \
    INP 0 7.65 0.3 7.95 \
    INM 0 12.85 0.3 13.15 \
    OUT [expr {$Wc - 0.3}] 12.75 $Wc 13.05 \
    VBN 0 3.5 0.3 3.8] {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  label $name c metal1
  port make [incr i]
}

file mkdir build/layout
gds write build/layout/gusmir_cmp.gds
quit -noprompt
