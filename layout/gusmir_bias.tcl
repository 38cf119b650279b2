# gusmir_bias: bias bank layout, sky130A. Writes build/layout/gusmir_bias.gds.
# Ports, in order: VDDA VSSA IREF VPED VBN.
# Matching: 17 equal nfet units (2/4) in two rows at one pitch. MB0 and MD1..MD6 are spread
# among MS1..MS10; each row is symmetric in unit type; a dummy unit on VSSA ends each row.
# MPA and MPB sit side by side between two dummy pfets on VDDA.
# Wiring: li and m1 local, m2 tracks, m3 for the stack's turn between rows.

drc off
load gusmir_bias

# ---- helpers (um) ----
proc f {v} { format %.3f $v }
proc rect {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  paint $layer
}
proc via1 {x y} {
  rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  rect m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
  rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
  rect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc track {y xs} {
  rect m2 [expr {[tcl::mathfunc::min {*}$xs]-0.16}] [expr {$y-0.16}] \
          [expr {[tcl::mathfunc::max {*}$xs]+0.16}] [expr {$y+0.16}]
}
# one device cell of each kind, then placed instances (origin at x y)
proc devcell {kind w l} {
  set p [sky130::sky130_fd_pr__${kind}_defaults]
  dict set p w $w; dict set p l $l; dict set p nf 1; dict set p guard 0; dict set p botc 0
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$kind tmp {*}$p
  set cell [instance list celldef tmp]
  select cell tmp; delete
  return $cell
}
proc place {cell name x y {orient 0}} {
  box 0 0 0 0
  getcell $cell child 0 0 parent [f $x]um [f $y]um $orient
  identify $name
}

# ---- devices ----
set UNIT [devcell nfet_01v8 2 4] ;# the unit, 2/4: counts set every ratio
set MB0C [devcell nfet_01v8 8 1] ;# 8/1: wide and short, low V_GS over MB0
set PFET [devcell pfet_01v8 4 4] ;# MPA/MPB 4/4: 1:1 mirror

set P 4.9 ;# unit pitch: 4.58 um diffusion + 0.32 um
set yA 0.0 ;# row A origin (gates up)
set yB 3.735 ;# row B origin (mirrored, gates down)
# unit-local heights: diffusion -1.155..0.845, gate pad 1.005..1.235, strips at +-2.145
proc Y {row y} { if {$row eq "A"} { expr {$::yA + $y} } else { expr {$::yB - $y} } }
set yCH(A) [Y A -0.155] ;# stack track over row A
set yCH(B) [Y B -0.155] ;# stack track over row B
set yVBN 1.66
set yVPED 2.16

# rows, left to right. MS: ten in series give IREF/10. MD: six diodes take 20 nA.
# MB0: the 200 nA reference. The stack runs right to left in A, left to right in B.
set rowA {DUM MS6 MD MS5 MS4 MB0 MS3 MS2 MD MS1 DUM}
set rowB {DUM MS7 MD MS8 MD MD MS9 MD MS10 DUM}

# nets of the stack nodes: s0 = VSSA, s10 = PD
proc snode {k} { expr {$k == 0 ? "VSSA" : ($k == 10 ? "PD" : "s$k")} }
array set pts {}
foreach row {A B} {
  set i 0
  foreach u [set row$row] {
    set c [expr {$i * $P}]
    place $UNIT ${row}$i $c [expr {$row eq "A" ? $yA : $yB}] [expr {$row eq "A" ? 0 : "v"}]
    set sl [expr {$c - 2.145}]; set sr [expr {$c + 2.145}]
    switch -glob $u {
      DUM { set nl VSSA; set nr VSSA; set g VSSA }
      MB0 { set nl VSSA; set nr VBN;  set g VBN }
      MD  { set nl VSSA; set nr VPED; set g VPED }
      MS* { set k [string range $u 2 end]
            set g VBN
            if {$row eq "A"} { set nr [snode [expr {$k-1}]]; set nl [snode $k] } \
            else { set nl [snode [expr {$k-1}]]; set nr [snode $k] } }
    }
    foreach {sx net} [list $sl $nl $sr $nr] {
      if {$net eq "VSSA"} {
        rect m1 [expr {$sx-0.115}] [Y $row -1.155] [expr {$sx+0.115}] [Y $row -1.5] ;# to the rail
      } elseif {$net eq "VBN" || $net eq "VPED"} {
        rect m1 [expr {$sx-0.245}] [Y $row 0.8] [expr {$sx+0.115}] [Y $row 1.235] ;# diode: drain to gate
      } else {
        via1 $sx $yCH($row); lappend pts($net,$row) $sx
      }
    }
    if {$g eq "VSSA"} {
      rect m1 [expr {$c-2.26}] [Y $row 0.8] [expr {$c+2.26}] [Y $row 1.235] ;# dummy: gate to both strips
    } else {
      set gx [expr {$row eq "A" ? $c - 1.0 : $c + 1.0}]
      set ty [expr {$g eq "VBN" ? $yVBN : $yVPED}]
      rect m1 [expr {$gx-0.15}] [Y $row 1.1] [expr {$gx+0.15}] $ty
      via1 $gx $ty; lappend pts($g) $gx
    }
    incr i
  }
}

# ---- stack turn at the left end: s6 from row A to row B on m3 ----
lappend pts(s6,A) 0.0; lappend pts(s6,B) 0.0
via2 0.0 $yCH(A); via2 0.0 $yCH(B)
rect m3 -0.17 [expr {$yCH(A)-0.17}] 0.17 [expr {$yCH(B)+0.17}]

# ---- pmos mirror: dummy, MPA, MPB, dummy in one n-well ----
set yP 3.255
set px {54.8 59.7 64.6 69.5}
foreach x $px n {PD0 MPA MPB PD3} { place $PFET $n $x $yP }
set yVDDA 4.5
lassign $px p0 p1 p2 p3
foreach x [list $p0 $p3] { ;# dummies: gate and strips to VDDA
  rect m1 [expr {$x-2.26}] [expr {$yP+1.78}] [expr {$x+2.26}] [expr {$yP+2.255}]
  via1 [expr {$x-2.145}] $yVDDA; via1 [expr {$x+2.145}] $yVDDA
}
via1 [expr {$p1-2.145}] $yVDDA; via1 [expr {$p2+2.145}] $yVDDA  ;# sources
rect m1 [expr {$p1+1.9}] [expr {$yP+1.78}] [expr {$p1+2.26}] [expr {$yP+2.255}] ;# MPA diode
rect m1 [expr {$p1+1.9}] [expr {$yP+2.025}] [expr {$p2-1.9}] [expr {$yP+2.255}] ;# common gate PD
via1 [expr {$p1+2.145}] $yCH(B); lappend pts(PD,B) [expr {$p1+2.145}]        ;# PD from MS10
via1 [expr {$p2-2.145}] $yVPED; lappend pts(VPED) [expr {$p2-2.145}]          ;# MPB drain
# n-well and its taps at both ends, to VDDA (LU.3: p-diff within 15 um of a tap)
rect nwell [expr {$p0-3.16}] [expr {$yP-2.49}] [expr {$p3+3.16}] [expr {$yP+2.32}]
foreach xn [list [expr {$p0-2.77}] [expr {$p3+2.77}]] {
  rect nsd [expr {$xn-0.21}] [expr {$yP-2.18}] [expr {$xn+0.21}] [expr {$yP+1.82}]
  rect li [expr {$xn-0.085}] [expr {$yP-2.1}] [expr {$xn+0.085}] [expr {$yP+1.74}]
  rect nsc [expr {$xn-0.085}] [expr {$yP-2.0}] [expr {$xn+0.085}] [expr {$yP+1.64}]
  rect mcon [expr {$xn-0.085}] [expr {$yP-2.0}] [expr {$xn+0.085}] [expr {$yP+1.64}]
  rect m1 [expr {$xn-0.17}] [expr {$yP-2.1}] [expr {$xn+0.17}] [expr {$yP+1.74}]
  via1 $xn $yVDDA
}
track $yVDDA [list [expr {$p0-2.77}] [expr {$p3+2.77}]]

# ---- MB0C under the mirror, rotated: source VBN on top, drain and gate IREF below ----
set xC [expr {$p0+2.45}]; set yC -0.365
place $MB0C MB0C $xC $yC 90
rect m1 [expr {$xC+3.7}] [expr {$yC-0.76}] [expr {$xC+4.235}] [expr {$yC-0.3}] ;# diode
rect m1 [expr {$p0-0.15}] [expr {$yC+0.53}] [expr {$p0+0.15}] $yVBN
via1 $p0 $yVBN; lappend pts(VBN) $p0

# ---- tracks ----
track $yVBN $pts(VBN)
track $yVPED $pts(VPED)
foreach k {1 2 3 4 5 6} { track $yCH(A) $pts(s$k,A) }
foreach n {s6 s7 s8 s9 PD} { track $yCH(B) $pts($n,B) }

# ---- substrate rails: ptap under row A and over row B, joined at the left end ----
proc rail {row x1 x2} {
  rect psd $x1 [Y $row -1.845] $x2 [Y $row -1.425]
  rect li [expr {$x1+0.05}] [Y $row -1.72] [expr {$x2-0.05}] [Y $row -1.55]
  rect psc [expr {$x1+0.15}] [Y $row -1.72] [expr {$x2-0.15}] [Y $row -1.55]
  rect mcon [expr {$x1+0.15}] [Y $row -1.72] [expr {$x2-0.15}] [Y $row -1.55]
  rect m1 $x1 [Y $row -1.8] $x2 [Y $row -1.47]
}
rail A -2.8 [expr {$p3+3.16}]
rail B -2.8 [expr {10*$P + 2.3}]
rect m1 -2.75 [Y A -1.8] -2.45 [Y B -1.8]

# ---- ports ----
proc pin {name layer x1 y1 x2 y2 idx} {
  box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  label $name c $layer
  port make $idx
}
pin VDDA metal2 [expr {$p1-0.5}] [expr {$yVDDA-0.1}] [expr {$p1+0.5}] [expr {$yVDDA+0.1}] 1
pin VSSA metal1 10 [Y A -1.7] 11 [Y A -1.57] 2
pin IREF metal1 [expr {$xC-1}] [expr {$yC-0.7}] [expr {$xC+1}] [expr {$yC-0.59}] 3
pin VPED metal2 30 [expr {$yVPED-0.1}] 31 [expr {$yVPED+0.1}] 4
pin VBN metal2 30 [expr {$yVBN-0.1}] 31 [expr {$yVBN+0.1}] 5

select top cell
file mkdir build/layout
gds write build/layout/gusmir_bias.gds
quit -noprompt
