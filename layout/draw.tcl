# Drawing procedures that every layout script sources: boxes, pads, wires and vias, in um.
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
proc v3 {x y} {pad via3 $x $y 0.16; pad m3 $x $y 0.26; pad m4 $x $y 0.21}
