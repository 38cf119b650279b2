# gusmir_channel: the analog channel as one hard macro, the four drawn leaves placed and joined in Magic.

drc off
source layout/draw.tcl
proc m3h {y x1 x2} {R m3 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]}
proc stack {x y} {v1 $x $y; v2 $x $y; v3 $x $y}
# a leaf at its lower-left corner (x, y) in orientation o
proc place {cell o x y} {box values [f $x]um [f $y]um [f $x]um [f $y]um; getcell $cell $o}

gds readonly true
foreach c {gusmir_cmi gusmir_bias gusmir_cmp gusmir_integ} {gds read build/layout/$c.gds}
load gusmir_channel

# --- placement. Pin positions are each leaf's, from its lower-left corner as placed.
set W 217.8; set H 240.2           ;# the macro
set xi 6.5                         ;# integrator: VINT at 102.81 on its bottom edge
set xV [expr {$xi + 102.81}]       ;# the VINT line
set xc [expr {$xV - 48.55}]        ;# CMI turned left: IOUT at 48.55 on its top edge
set xb [expr {$xc - 35.3}]         ;# bias bank: its VDDA pin under the CMI's VDDA, left of IN
set xk [expr {$xV + 3.2}]          ;# comparator: INP, INM, VBN on its west edge
set yb 7.1; set yc 18.5; set yk 88.5; set yi 120.0
place gusmir_bias 0 $xb $yb
place gusmir_cmi 270 $xc $yc
place gusmir_cmp 0 $xk $yk
place gusmir_integ 0 $xi $yi

# --- supply rings on met4: VSSA outside, VDDA inside
proc ring {layer x1 y1 x2 y2 w} {
  R $layer $x1 $y1 $x2 [expr {$y1+$w}]; R $layer $x1 [expr {$y2-$w}] $x2 $y2
  R $layer $x1 $y1 [expr {$x1+$w}] $y2; R $layer [expr {$x2-$w}] $y1 $x2 $y2
}
ring m4 0 0 $W $H 2.0
ring m4 2.6 2.6 [expr {$W-2.6}] [expr {$H-2.6}] 2.0
set yT 200.0                       ;# VDDA's tab to the west edge, through a gap in VSSA's ring
box values 0um [f [expr {$yT-2.0}]]um 2um [f [expr {$yT+2.0}]]um; erase m4
R m4 0 [expr {$yT-1.0}] 2.6 [expr {$yT+1.0}]
set xSw 1.0; set xDw 3.6; set xDe [expr {$W-3.6}]; set xSe [expr {$W-1.0}]
set ySs 1.0; set yDs 3.6

# --- bias bank: VSSA and VDDA down to the rings, VPED up to the CMI, IREF down to the south edge
m1v [expr {$xb+4.5}] $ySs [expr {$yb+0.5}]; stack [expr {$xb+4.5}] $ySs
set xIREF [expr {$xb+78.8}]
v1 $xIREF [expr {$yb+6.14}]; m2v $xIREF 0 [expr {$yb+6.14}]
set xPb [expr {$xb+104.54}]; set xPc [expr {$xc+81.35}]; set yP 16.5
v1 $xPb [expr {$yb+5.63}]; m2v $xPb [expr {$yb+5.63}] $yP; v2 $xPb $yP
m3h $yP $xPb $xPc; v2 $xPc $yP; m2v $xPc $yP 18.0; v1 $xPc 18.0; m1v $xPc 17.84 [expr {$yc+1.0}]
# --- CMI: VDDA joined to the bias bank's VDDA pin and down to the ring; VSSA down to the ring
set xD1 [expr {$xc+64.24}]
m1v $xD1 [expr {$yb+7.3}] [expr {$yc+0.7}]
set xD2 [expr {$xc+1.5}]
m1v $xD2 17.84 [expr {$yc+0.7}]; v1 $xD2 18.0; m2v $xD2 $yDs 18.0; v2 $xD2 $yDs; v3 $xD2 $yDs
set xS2 [expr {$xc+112.45}]
m1v $xS2 17.84 [expr {$yc+0.5}]; v1 $xS2 18.0; m2v $xS2 $ySs 18.0; v2 $xS2 $ySs; v3 $xS2 $ySs
# IN straight down to the south edge
set xIN [expr {$xc+77.85}]
m1v $xIN 17.84 [expr {$yc+1.0}]; v1 $xIN 18.0; m2v $xIN 0 18.0
# --- VINT: IOUT up to the integrator's VINT port, one met2 line; INP on a met3 stub
set yO [expr {$yc+65.6}]
m1v $xV [expr {$yc+64.0}] [expr {$yO+0.16}]; v1 $xV $yO
R m2 [expr {$xV-0.15}] [expr {$yO-0.16}] [expr {$xV+0.15}] [expr {$yi+0.5}]
v2 $xV [expr {$yk+15.73}]; m3h [expr {$yk+15.73}] $xV [expr {$xk+0.3}]
# --- the strip between the CMI and the comparator: VTH (west edge), VBN (from the bias bank), VSSA
set yS3 84.8; set yS2 86.0; set yS1 87.2
set xTH [expr {$xV+1.5}]
m3h $yS3 0 $xTH; v2 $xTH $yS3; m2v $xTH $yS3 [expr {$yk+19.18}]; v1 $xTH [expr {$yk+19.18}]
m1h [expr {$yk+19.18}] $xTH [expr {$xk+0.3}]
set xBb [expr {$xb-1.66}]; set xBk [expr {$xk-0.45}]
m1h [expr {$yb+4.0}] [expr {$xBb-0.16}] [expr {$xb+0.3}]; v1 $xBb [expr {$yb+4.0}]
m2v $xBb [expr {$yb+4.0}] $yS2; v2 $xBb $yS2; m3h $yS2 $xBb $xBk; v2 $xBk $yS2
m2v $xBk $yS2 [expr {$yk+4.5}]; v1 $xBk [expr {$yk+4.5}]; m1h [expr {$yk+4.5}] $xBk [expr {$xk+0.3}]
set xKs [expr {$xk+30.0}]
m1v $xKs $yS1 [expr {$yk+0.45}]; v1 $xKs $yS1; v2 $xKs $yS1; m3h $yS1 $xKs $xSe; v3 $xSe $yS1
# --- the tracks under the integrator, to the east edge; the integrator's VSSA to the west ring
set xKd [expr {$xk+40.0}]; set yt6 112.6
v1 $xKd [expr {$yk+22.53}]; m2v $xKd [expr {$yk+22.53}] $yt6; v2 $xKd $yt6; m3h $yt6 $xKd $xDe; v3 $xDe $yt6
set xCMP [expr {$xk+21.21}]; set yt5 113.8
m2v $xCMP [expr {$yk+22.9}] $yt5; v2 $xCMP $yt5; m3h $yt5 $xCMP $W
set tracks [list RST [expr {$xi+98.29}] 118.6 RSTB [expr {$xi+100.97}] 117.4 \
    HI [expr {$xi+106.38}] 116.2 HIB [expr {$xi+122.99}] 115.0]
foreach {name x y} $tracks {
  m1v $x [expr {$yi-0.6}] [expr {$yi+0.5}]; v1 $x [expr {$yi-0.45}]
  m2v $x $y [expr {$yi-0.45}]; v2 $x $y; m3h $y $x $W
}
# --- PRE: from the CMI's port on its east edge (its bottom edge turned), met2 up beside the CMI, the
# comparator and the tracks, to a met3 track on RST's pitch above it, to the east edge
set xPR [expr {$xc+145.0}]; set yPRc [expr {$yc+54.8}]; set yPR 119.8
m1h $yPRc [expr {$xc+142.6}] [expr {$xPR+0.16}]; v1 $xPR $yPRc
m2v $xPR $yPRc $yPR; v2 $xPR $yPR; m3h $yPR $xPR $W
set xSi [expr {$xi+95.81}]
m2v $xSi 118.6 [expr {$yi+0.5}]; v2 $xSi 118.6; m3h 118.6 $xSw $xSi; v3 $xSw 118.6

# --- met5 blocked over the whole macro
tech unlock obsm5
box values 0um 0um [f $W]um [f $H]um; paint obsm5

# --- ports, in the subcircuit's order, on the edge
set i 0
foreach {name layer x1 y1 x2 y2} [list \
    VDDA metal4 0 [expr {$yT-1.0}] 0.5 [expr {$yT+1.0}] \
    VSSA metal4 0 [expr {$H-30}] 2.0 [expr {$H-28}] \
    IN metal2 [expr {$xIN-0.15}] 0 [expr {$xIN+0.15}] 0.5 \
    IREF metal2 [expr {$xIREF-0.15}] 0 [expr {$xIREF+0.15}] 0.5 \
    VTH metal3 0 [expr {$yS3-0.15}] 0.5 [expr {$yS3+0.15}] \
    RST metal3 [expr {$W-0.5}] 118.45 $W 118.75 \
    RSTB metal3 [expr {$W-0.5}] 117.25 $W 117.55 \
    HI metal3 [expr {$W-0.5}] 116.05 $W 116.35 \
    HIB metal3 [expr {$W-0.5}] 114.85 $W 115.15 \
    CMP metal3 [expr {$W-0.5}] 113.65 $W 113.95 \
    PRE metal3 [expr {$W-0.5}] 119.65 $W 119.95] {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  label $name c $layer
  port make [incr i]
}
foreach {name layer port} {VDDA metal4 input VSSA metal4 input IN metal2 inout IREF metal2 inout \
    VTH metal3 input RST metal3 input RSTB metal3 input HI metal3 input HIB metal3 input CMP metal3 output \
    PRE metal3 input} {
  port $name class $port
}
foreach {name use} {VDDA power VSSA ground} {port $name use $use}
# VINT, VBN and VPED labelled for probes
box values [f [expr {$xV-0.15}]]um 100um [f [expr {$xV+0.15}]]um 100.3um; label VINT c metal2
box values [f [expr {$xBb-0.15}]]um 50um [f [expr {$xBb+0.15}]]um 50.3um; label VBN c metal2
box values [f $xPb]um [f [expr {$yP-0.15}]]um [f [expr {$xPb+0.5}]]um [f [expr {$yP+0.15}]]um; label VPED c metal3

select top cell
file mkdir build/layout build/macro
gds write build/layout/gusmir_channel.gds
lef write build/macro/gusmir_channel.lef -hide
quit -noprompt
