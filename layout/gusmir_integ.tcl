# gusmir_integ: integrator with reset and range switch, drawn in Magic on sky130A. Units are um.

drc off
source layout/draw.tcl
proc E {layer x1 y1 x2 y2} {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  erase $layer
}
# a gate contact on a poly pad, with its li
proc pcon {x y} {pad poly $x $y 0.225; pad pc $x $y 0.085; pad li $x $y 0.165}
# tap strip: implant diffusion, contacts, li and a met1 rail
proc tap {tp tc x1 x2 y} {
  R $tp $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
  R $tc [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
  R li $x1 [expr {$y-0.17}] $x2 [expr {$y+0.17}]
  R mcon [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
  m1h $y $x1 $x2
}
# A one-finger nfet from x, diffusion y to y+w, gate length l, gate type gt painted over the
# channel ("" for nfet_01v8): contacted strips on li, the gate down to a contact at yg. The left
# strip is 0.34, the right one r (its contacts beside the gate). Returns the centres of the left
# strip's contacts, the gate and the right strip's.
proc fet {gt x y w l yg {r 0.34}} {
  set xe [expr {$x + 0.34 + $l + $r}]
  R ndiff $x $y $xe [expr {$y+$w}]
  set s1 [expr {$x+0.17}]; set s2 [expr {$x+0.34+$l+0.17}]; set g [expr {$x+0.34+$l/2.0}]
  foreach c [list $s1 $s2] {
    R ndc [expr {$c-0.085}] [expr {$y+0.06}] [expr {$c+0.085}] [expr {$y+$w-0.06}]
    liv $c [expr {$y-0.03}] [expr {$y+$w+0.03}]
  }
  R poly [expr {$x+0.34}] $yg [expr {$x+0.34+$l}] [expr {$y+$w+0.13}]
  if {$gt ne ""} {R $gt [expr {$x+0.34}] $y [expr {$x+0.34+$l}] [expr {$y+$w}]}
  pcon $g $yg
  return [list $s1 $g $s2]
}

load gusmir_integ
set S 15.66                      ;# MIM unit, C1's and C2's
set g 1.5                        ;# gap between units: bottom plates 1.22 apart (capm.2b)
set P [expr {$S + $g}]
set x0 0.6; set y0 12.5          ;# lower left unit
set NC 12; set NR 6
set xc [expr {$x0 + 6*$P - $g/2}]   ;# VINT line: the gap between columns 5 and 6, the centre
set ym [expr {$y0 + 3*$P - $g/2}]   ;# the array's centre
set xv [expr {$xc + $P}]            ;# VC2 line: the next gap to the right
set yV 10.5                      ;# via stacks from met4 down to met2
set yR 9.0                       ;# VSSA tap rail
set yT 6.0                       ;# VINT and VC2 tracks on met1
set yD 3.0                       ;# islands' lower edge
set yG 2.5                       ;# gate contacts
proc ux {j} {expr {$::x0 + $j*$::P}}
proc uy {i} {expr {$::y0 + $i*$::P}}
proc kind {i j} {
  if {$i == 0 || $i == $::NR-1 || $j == 0 || $j == $::NC-1} {return D}
  if {($i == 2 || $i == 3) && ($j == 5 || $j == 6)} {return C1}
  return C2
}
# a unit's contact: C1's at its corner towards the centre, 0.8 from both edges; others centred
proc upad {i j} {
  set x [ux $j]; set y [uy $i]
  if {[kind $i $j] eq "C1"} {
    return [list [expr {$j == 5 ? $x+$::S-0.8 : $x+0.8}] [expr {$i == 2 ? $y+$::S-0.8 : $y+0.8}]]
  }
  return [list [expr {$x+$::S/2}] [expr {$y+$::S/2}]]
}

# --- the plate, with a slot under VINT's line and C1's joins: between the bottom plates
# (0.14 beyond each unit), so no met3 lies under them
R m3 [expr {$x0-0.6}] [expr {$y0-0.6}] [expr {[ux $NC]-$g+0.6}] [expr {[uy $NR]-$g+0.6}]
set e [expr {$g/2 - 0.14}]
E m3 [expr {$xc-$e}] [expr {$y0-0.6}] [expr {$xc+$e}] [expr {$ym+1.6}]
E m3 [expr {$xc-1.6}] [expr {$ym-$e}] [expr {$xc+1.6}] [expr {$ym+$e}]
# --- the units
for {set i 0} {$i < $NR} {incr i} {
  for {set j 0} {$j < $NC} {incr j} {
    set x [ux $j]; set y [uy $i]
    R mimcap $x $y [expr {$x+$S}] [expr {$y+$S}]
    lassign [upad $i $j] cx cy
    pad mimcc $cx $cy 0.5; pad m4 $cx $cy 0.65
    if {[kind $i $j] ne "D"} continue
    # dummy: a strap from its pad to a via3 strip beyond its outer edge
    set a [expr {$x+0.5}]; set b [expr {$x+$S-0.5}]
    if {$i == 0 || $i == $NR-1} {
      set yy [expr {$i == 0 ? $y-0.26 : $y+$S+0.26}]
      R via3 $a [expr {$yy-0.16}] $b [expr {$yy+0.16}]; R m4 $a [expr {$yy-0.165}] $b [expr {$yy+0.165}]
      R m4 [expr {$cx-0.25}] $yy [expr {$cx+0.25}] $cy
    } else {
      set xx [expr {$j == 0 ? $x-0.26 : $x+$S+0.26}]
      set a [expr {$y+0.5}]; set b [expr {$y+$S-0.5}]
      R via3 [expr {$xx-0.16}] $a [expr {$xx+0.16}] $b; R m4 [expr {$xx-0.165}] $a [expr {$xx+0.165}] $b
      R m4 $xx [expr {$cy-0.25}] $cx [expr {$cy+0.25}]
    }
  }
}
# --- met4 straps, 0.5 wide, from pad to pad between C2's units
proc hst {i j} {set y [expr {[uy $i]+$::S/2}]; R m4 [expr {[ux $j]+$::S/2}] [expr {$y-0.25}] [expr {[ux [expr {$j+1}]]+$::S/2}] [expr {$y+0.25}]}
proc vst {i j} {set x [expr {[ux $j]+$::S/2}]; R m4 [expr {$x-0.25}] [expr {[uy $i]+$::S/2}] [expr {$x+0.25}] [expr {[uy [expr {$i+1}]]+$::S/2}]}
for {set i 1} {$i <= 4} {incr i} {
  for {set j 1} {$j <= 9} {incr j} {
    # none across the VINT line (row 1, columns 5 and 6)
    if {[kind $i $j] eq "C2" && [kind $i [expr {$j+1}]] eq "C2" && !($i == 1 && $j == 5)} {hst $i $j}
  }
}
for {set i 1} {$i <= 3} {incr i} {
  for {set j 1} {$j <= 10} {incr j} {
    if {[kind $i $j] eq "C2" && [kind [expr {$i+1}] $j] eq "C2"} {vst $i $j}
  }
}
# C1: its four pads joined by 0.3 um bars around the centre
set d [expr {$g/2 + 0.8}]
foreach s {-1 1} {
  R m4 [expr {$xc-$d}] [expr {$ym+$s*$d-0.15}] [expr {$xc+$d}] [expr {$ym+$s*$d+0.15}]
  R m4 [expr {$xc+$s*$d-0.15}] [expr {$ym-$d}] [expr {$xc+$s*$d+0.15}] [expr {$ym+$d}]
}
# --- VINT and VC2 lines on met4, down to their via stacks below the array
R m4 [expr {$xc-0.15}] $yV [expr {$xc+0.15}] [expr {$ym-$d}]
R m4 [expr {$xv-0.2}] $yV [expr {$xv+0.2}] [expr {[uy 1]+$S/2}]
foreach x [list $xc $xv] {v3 $x $yV; v2 $x $yV}
# --- VSSA: two tabs of the plate down to via stacks, met2 to the tap rail
set xL [expr {$xc - 7.0}]; set xRt [expr {$xv + 6.2}]
foreach x [list $xL $xRt] {
  R m3 [expr {$x-0.5}] [expr {$yV-0.3}] [expr {$x+0.5}] [expr {$y0-0.6}]
  v2 $x $yV; m2v $x $yR $yV; v1 $x $yR
}
tap psd psc [expr {$xL-1.0}] [expr {$xRt+1.0}] $yR

# --- M_RST 0.84/1 (VINT to VSSA, gate RST) and M_DUM 0.42/1 (source and drain on VINT, gate RSTB)
set xDUM [expr {$xc-2.68}]
lassign [fet "" $xDUM $yD 0.42 1 $yG] sd1 gDUM sd2
set l 1
lassign [fet "" [expr {$xDUM-1.0-0.68-$l}] $yD 0.84 $l $yG] sR gRST dR
foreach x [list $sd1 $sd2 $dR] {liv $x $yD [expr {$yT+0.1}]; mc $x $yT}
liv $sR $yD $yR
# --- M_HI 2.5/0.2: VINT to VC2, gate HI, in its own p-well: a hole in an n-well ring (HI) over a
# deep n-well 1.03 beyond the hole, the ring 0.4 beyond that (nwell.5a); the body tap on VC2.
# Its VC2 side runs 2 um beyond the gate (sb = 2): with 0.34 each side, the kit's stress terms
# put R_on at 5.2 kOhm at ss; source and body are both VC2, so that junction never leaks.
set hx [expr {$xc+2.63}]; set hy 2.0; set hw 4.3; set hh 4.6
R dnwell [expr {$hx-1.03}] [expr {$hy-1.03}] [expr {$hx+$hw+1.03}] [expr {$hy+$hh+1.03}]
R nwell [expr {$hx-1.43}] [expr {$hy-1.43}] [expr {$hx+$hw+1.43}] [expr {$hy+$hh+1.43}]
E nwell $hx $hy [expr {$hx+$hw}] [expr {$hy+$hh}]
# n-tap ring on li, 0.45 to 0.95 beyond the hole
set a1 [expr {$hx-0.95}]; set a2 [expr {$hx+$hw+0.95}]; set b1 [expr {$hy-0.95}]; set b2 [expr {$hy+$hh+0.95}]
foreach {x1 y1 x2 y2} [list $a1 $b1 $a2 [expr {$b1+0.5}] $a1 [expr {$b2-0.5}] $a2 $b2 \
    $a1 $b1 [expr {$a1+0.5}] $b2 [expr {$a2-0.5}] $b1 $a2 $b2] {
  R nsd $x1 $y1 $x2 $y2
  R li [expr {$x1+0.08}] [expr {$y1+0.08}] [expr {$x2-0.08}] [expr {$y2-0.08}]
}
foreach {x1 y1 x2 y2} [list [expr {$a1+0.6}] [expr {$b1+0.165}] [expr {$a2-0.6}] [expr {$b1+0.335}] \
    [expr {$a1+0.6}] [expr {$b2-0.335}] [expr {$a2-0.6}] [expr {$b2-0.165}] \
    [expr {$a1+0.165}] [expr {$b1+0.6}] [expr {$a1+0.335}] [expr {$b2-0.6}] \
    [expr {$a2-0.335}] [expr {$b1+0.6}] [expr {$a2-0.165}] [expr {$b2-0.6}]] {
  R nsc $x1 $y1 $x2 $y2
}
lassign [fet "" [expr {$hx+0.5}] [expr {$hy+1.0}] 2.5 0.2 [expr {$hy+0.5}] 2.0] dHI gHI sHI
set xpt [expr {$hx+0.5+0.34+0.2+2.0+0.27}]    ;# body tap, 0.27 from the island
R psd $xpt [expr {$hy+1.0}] [expr {$xpt+0.5}] [expr {$hy+3.5}]
R psc [expr {$xpt+0.165}] [expr {$hy+1.06}] [expr {$xpt+0.335}] [expr {$hy+3.44}]
set xtap [expr {$xpt+0.25}]
liv $xtap [expr {$hy+0.97}] [expr {$yT+0.1}]
R li [expr {$sHI-0.085}] [expr {$hy+3.53}] [expr {$xtap+0.085}] [expr {$hy+3.8}]
liv $dHI [expr {$hy+3.5}] [expr {$yT+0.1}]
mc $dHI $yT; mc $xtap $yT
liv $gHI [expr {$b1+0.25}] $yG    ;# gate to the ring
mc $gHI [expr {$b1+0.25}]
# --- M_HOLD 2/1: VC2 to VSSA, gate HIB
lassign [fet "" [expr {$xv+2.18}] $yD 2 1 $yG] dH gHOLD sH
liv $dH $yD [expr {$yT+0.1}]; mc $dH $yT
liv $sH $yD $yR
# --- tracks: VINT from M_RST's drain to M_HI's, VC2 from M_HI's body tap to M_HOLD's drain;
# VINT and VC2 up to the array on met2, VINT down to the bottom edge
m1h $yT [expr {$dR-0.16}] [expr {$dHI+0.16}]
m1h $yT [expr {$xtap-0.16}] [expr {$dH+0.16}]
foreach x [list $xc $xv] {v1 $x $yT; m2v $x $yT $yV}
m2v $xc 0 $yT
m2v $xL 0 $yR
# gate stubs down to the bottom edge
foreach x [list $gDUM $gRST $gHOLD] {mc $x $yG; m1v $x 0 $yG}
m1v $gHI 0 [expr {$b1+0.25}]

# --- ports, in the subcircuit's order, on the bottom edge; VC2 labelled for probes
set i 0
foreach {name layer x} [list VSSA metal2 $xL VINT metal2 $xc RST metal1 $gRST RSTB metal1 $gDUM \
    HI metal1 $gHI HIB metal1 $gHOLD] {
  box values [f [expr {$x-0.15}]]um 0um [f [expr {$x+0.15}]]um 0.3um
  label $name c $layer
  port make [incr i]
}
box values [f [expr {$xv+0.5}]]um [f [expr {$yT-0.15}]]um [f [expr {$xv+1.5}]]um [f [expr {$yT+0.15}]]um
label VC2 c metal1

file mkdir build/layout
gds write build/layout/gusmir_integ.gds
quit -noprompt
