# DEVICE SIZES
# name  kind  W  L  nf  {drain gate source body}   (W is the schematic's total width)
# Sizes are the schematic's. Rows are packed from this table, so a new size is one edit here.
# aegna_ota first, then aegna_cmfb, whose switches Mz1..Mz4 are Nz1 Pz2 Nz3 Nz4 here.
set devices {
  M0    pfet_01v8_lvt   7    2    7  {ts vbp vdd vdd}
  M0b   pfet_01v8_lvt   2    2    2  {tsb tg vdd vdd}
  M0f   pfet_01v8_lvt   1    2    1  {tsb vbp vdd vdd}
  Mtg   pfet_01v8_lvt   1    2    1  {tg tg vdd vdd}
  Mo    nfet_01v8_lvt   8    0.5  4  {tg cmc vss vss}
  Mf1   pfet_01v8_lvt   1    2    1  {o1p tg vdd vdd}
  Mf2   pfet_01v8_lvt   1    2    1  {o1n tg vdd vdd}
  Md1   nfet_01v8_lvt   0.42 1    1  {da1 vbnc ea1 vss}
  Md2   nfet_01v8_lvt   0.42 1    1  {da2 vbnc ea2 vss}
  Mib1  pfet_01v8_lvt   0.42 8    1  {da1 vbp vdd vdd}
  Mib2  pfet_01v8_lvt   0.42 8    1  {da2 vbp vdd vdd}
  Ma4   nfet_01v8_lvt   5    1    1  {ea1 da1 ra1 vss}
  Ma3   nfet_01v8_lvt   5    1    1  {ea2 da2 ra2 vss}
  Mb4   nfet_01v8_lvt   10   1    2  {fp da1 rb1 vss}
  Mb3   nfet_01v8_lvt   10   1    2  {fn da2 rb2 vss}
  Mc4   nfet_01v8_lvt   5    1    1  {yn da1 rc1 vss}
  Mc3   nfet_01v8_lvt   5    1    1  {yp da2 rc2 vss}
  Mxb1  pfet_01v8_lvt   0.84 8    2  {fp vbp vdd vdd}
  Mxb2  pfet_01v8_lvt   0.84 8    2  {fn vbp vdd vdd}
  Mxc1  pfet_01v8_lvt   0.42 8    1  {yn vbp vdd vdd}
  Mxc2  pfet_01v8_lvt   0.42 8    1  {yp vbp vdd vdd}
  Mn7   nfet_01v8_lvt   6    0.5  2  {o1p vbnc fp vss}
  Mn8   nfet_01v8_lvt   6    0.5  2  {o1n vbnc fn vss}
  Mc5   nfet_01v8_lvt   2    0.5  2  {xp vbnc yp vss}
  Mc6   nfet_01v8_lvt   2    0.5  2  {xn vbnc yn vss}
  Mp10  pfet_01v8_lvt   3    0.5  1  {o1p vbpc zp vdd}
  Mp9   pfet_01v8_lvt   3    0.5  1  {o1n vbpc zn vdd}
  Mc10  pfet_01v8_lvt   2    2    1  {xp xp vdd vdd}
  Mc9   pfet_01v8_lvt   2    2    1  {xn xn vdd vdd}
  M10   pfet_01v8_lvt   6    2    3  {zp xp vdd vdd}
  M9    pfet_01v8_lvt   6    2    3  {zn xn vdd vdd}
  M14   pfet_01v8_lvt   16   2    8  {outn xp vdd vdd}
  M13   pfet_01v8_lvt   16   2    8  {outp xn vdd vdd}
  M11   nfet_01v8_lvt   8    1    4  {outp o1p vss vss}
  M12   nfet_01v8_lvt   8    1    4  {outn o1n vss vss}
  Mz1   nfet_01v8       0.42 0.15 1  {outp pd vss vss}
  Mz2   nfet_01v8       0.42 0.15 1  {outn pd vss vss}
  Mz3   nfet_01v8       0.42 0.15 1  {o1p pd vss vss}
  Mz4   nfet_01v8       0.42 0.15 1  {o1n pd vss vss}
  Mz5   pfet_01v8       0.42 0.15 1  {xp pd_b vdd vdd}
  Mz6   pfet_01v8       0.42 0.15 1  {xn pd_b vdd vdd}
  Mz7   pfet_01v8       0.42 0.15 1  {tg pd_b vdd vdd}

  Mr1   pfet_01v8_lvt   0.42 20   1  {mr1 mr1 ocm ocm}
  Mr2   pfet_01v8_lvt   0.42 20   1  {mr1 mr1 mq1 mq1}
  Mr3   pfet_01v8_lvt   0.42 20   1  {mr2 mr2 mq1 mq1}
  Mr4   pfet_01v8_lvt   0.42 20   1  {mr2 mr2 vcm vcm}
  Mt    pfet_01v8_lvt   2    4    2  {ta vbcm vdd vdd}
  MA1   pfet_01v8_lvt   4    1    1  {s ocm ta ta}
  MA2   pfet_01v8_lvt   4    1    1  {cmc vcm ta ta}
  Ns    nfet_01v8_lvt   4    0.5  2  {s s vss vss}
  Nr    nfet_01v8_lvt   4    0.5  2  {cmc cmc vss vss}
  Mfx   pfet_01v8_lvt   4    4    4  {fxs vbcm vdd vdd}
  Mfs   pfet_01v8_lvt   1    0.5  1  {cmc wb fxs vdd}
  Mts1  pfet_01v8_lvt   0.42 20   1  {tb1 vbcm vdd vdd}
  MA3   pfet_01v8_lvt   2    4    1  {h outp tb1 tb1}
  MA4   pfet_01v8_lvt   2    4    1  {hd vcm tb1 tb1}
  Mts2  pfet_01v8_lvt   0.42 20   1  {tb2 vbcm vdd vdd}
  MA5   pfet_01v8_lvt   2    4    1  {h outn tb2 tb2}
  MA6   pfet_01v8_lvt   2    4    1  {hd vcm tb2 tb2}
  Nh1   nfet_01v8_lvt   1.2  6    1  {hd hd vss vss}
  Nh2   nfet_01v8_lvt   1.2  6    1  {h hd vss vss}
  Nqw   nfet_01v8_lvt   1    0.5  1  {cmc wbb nqd vss}
  Nq    nfet_01v8_lvt   4    0.5  1  {nqd h nqs vss}
  Nql   nfet_01v8_lvt   16   0.5  4  {nqs hr vss vss}
  Mhr   pfet_01v8_lvt   4    4    4  {hr vbcm vdd vdd}
  Nhr   nfet_01v8_lvt   4    0.5  1  {hr hr nhs vss}
  Nhl   nfet_01v8_lvt   16   0.5  4  {nhs hr vss vss}
  Mhs   nfet_01v8_lvt   1    0.5  1  {h wb hr vss}
  Mx3   nfet_01v8_lvt   2    0.5  1  {pr cmc vss vss}
  Mpr   pfet_01v8_lvt   1    4    1  {pr pr vdd vdd}
  Mu    pfet_01v8_lvt   9    4    9  {u pr vdd vdd}
  Mx1   nfet_01v8_lvt   2    0.5  1  {u s vss vss}
  Mwc   pfet_01v8_lvt   1    10   1  {w vbcm vdd vdd}
  Mwl   pfet_01v8_lvt   4    4    4  {vwl vbcm vdd vdd}
  Mw    pfet_01v8_lvt   2    1    1  {vw w vwl vdd}
  Mwi1  pfet_01v8_lvt   0.42 4    1  {wb w vdd vdd}
  Mwi2  nfet_01v8       0.42 4    1  {wb w vss vss}
  Mwk   pfet_01v8_lvt   0.42 1    1  {w wb vdd vdd}
  Mwj1  pfet_01v8       0.42 1    1  {wbb wb vdd vdd}
  Mwj2  nfet_01v8       0.42 1    1  {wbb wb vss vss}
  Mup1  pfet_01v8_lvt   1    1    1  {outp u vw vdd}
  Mup2  pfet_01v8_lvt   1    1    1  {outn u vw vdd}
  Nz1   nfet_01v8       0.42 0.15 1  {cmc pd vss vss}
  Pz2   pfet_01v8       0.42 0.15 1  {u pd_b vdd vdd}
  Nz3   nfet_01v8       0.42 0.15 1  {h pd vss vss}
  Nz4   nfet_01v8       0.42 0.15 1  {w pd vss vss}
}

# Input pairs: units of W = 25 (nf 5, L 1), each side's six devices in one common-centroid set
# (A Ma1, B Ma2, C Mc1, D Mc2 on the ts wells, E Mb1, F Mb2 on the tsb wells).
set unit {pfet_01v8_lvt 25 1 5}
set input_nets {
  A {ea1 gp ts ts}   B {ea2 gn ts ts}   C {yp gp ts ts}
  D {yn gn ts ts}    E {fn gp tsb tsb}  F {fp gn tsb tsb}
}
set input_rows {
  {F B A D C A B E}
  {E A B C D B A F}
}
# end dummies, every terminal on the well of their neighbour
set dummy {pfet_01v8_lvt 10 1 2}

# Folding mirror degeneration: res_high_po_0p35 serpentines of 87.5 um legs
# name  legs  {end end}; Rz1/Rz2 are the zero-setting resistors in series with Cc
set resistors {
  Rz1 12 {czp o1p}
  Rc4 40 {rc1 vss}
  Rb4 20 {rb1 vss}
  Ra4 40 {ra1 vss}
  Ra3 40 {ra2 vss}
  Rb3 20 {rb2 vss}
  Rc3 40 {rc2 vss}
  Rz2 12 {o1n czn}
}
set leg 87.5

# MIM capacitors (cap_mim_m3_1): name w l {top bottom}
set capacitors {
  Cc1 33 33 {czp outp}
  Cc2 33 33 {czn outn}
  Cx1 22 22 {ea1 da1}
  Cx2 22 22 {ea2 da2}
  Ca1 14 14 {ocm outp}
  Ca2 14 14 {ocm outn}
  Ch  40 40 {h vss}
  Cw  10 10 {w vss}
}

# FLOORPLAN
# Rows from the bottom, each {name body left centre right}; the left and right lists are
# mirror images.  Every row sends its drains and sources down to the channel below it and
# its gates up to the channel above it; body "rail" ties the guard rings to an m1 rail.
# BANK is the resistor bank with the capacitors over it.
set rows {
  CW   -    {Mr2 Mr1 MA3 MA4 MA1}           {}                 {MA2 MA6 MA5 Mr4 Mr3}
  CN   vss  {Ns Nh1}                        {Nqw Nq Nql Nhr Nhl Mhs Mx3 Mx1 Mwi2 Mwj2 Nz1 Nz3 Nz4} {Nh2 Nr}
  CP1  vdd  {Mts1 Mup1}                     {Mwj1 Mt Mfx Mfs Mhr Mpr Mwc Mw Mwi1 Mwk Pz2} {Mup2 Mts2}
  CP2  vdd  {}                              {Mu Mwl}           {}
  BANK -    {}                              {}                 {}
  NB   vss  {Mc4 Mb4 Ma4 Md1}               {}                 {Md2 Ma3 Mb3 Mc3}
  NA   vss  {M11 Mz1 Mz3 Mc5 Mn7}           {Mo}               {Mn8 Mc6 Mz4 Mz2 M12}
  P1   vdd  {M14 M10 Mc10 Mp10 Mz5 Mf1}     {Mtg Mz7}          {Mf2 Mz6 Mp9 Mc9 M9 M13}
  P2   vdd  {Mxb1 Mxc1 Mib1}                {M0b M0 M0f}       {Mib2 Mxc2 Mxb2}
  I1   -    {}                              {}                 {}
  I2   -    {}                              {}                 {}
}
# I1 and I2 are filled from input_rows.
set gap 1.5          ;# between cells: keeps nwells of different nets apart
set track_pitch 0.6
set trunk_pitch 0.9
# Nets of the fast internal nodes keep an empty track (or trunk) on each side: coupling
# onto ea, da, y and x rings the reset-mode loop, onto cmc and tg the common-mode one
# (design notes, item 38).
set spaced {ea1 ea2 da1 da2 yp yn xp xn cmc tg}

# DRAWING PRIMITIVES
proc um {v} { format %.3fum $v }
proc setbox {x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2] }
proc rect {layer x1 y1 x2 y2} {
  setbox [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
  paint $layer
}
proc centred {x y w h} { setbox [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}] }

# via1 with the wider enclosures of metal1 and metal2 each along x (h) or y (v)
proc via1 {x y {m1 v} {m2 h}} {
  centred $x $y 0.26 0.26; paint via1
  foreach layer {m1 m2} along [list $m1 $m2] {
    if {$along eq "v"} { centred $x $y 0.26 0.36 } else { centred $x $y 0.36 0.26 }
    paint $layer
  }
}
proc via2 {x y} { centred $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.32 0.32; sky130::via3_draw }
proc mcon {x y} { centred $x $y 0.17 0.17; sky130::mcon_draw }
# a via stack's landing metal, large enough for the minimum-area rules
proc pad {layer x y} { centred $x $y 0.5 0.5; paint $layer }

proc hwire {layer y x1 x2 {w 0.3}} { rect $layer [expr {min($x1,$x2)-$w/2}] [expr {$y-$w/2}] [expr {max($x1,$x2)+$w/2}] [expr {$y+$w/2}] }
proc vwire {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x-$w/2}] [expr {min($y1,$y2)-$w/2}] [expr {$x+$w/2}] [expr {max($y1,$y2)+$w/2}] }

proc port_label {name layer x y} {
  setbox $x $y $x $y
  label $name FreeSans 0.3 0 0 0 c $layer
  port make
}

# GENERATED DEVICES
# Rectangles of one layer in a generated cell, in um of the cell's own frame.
proc cell_rects {def layer} {
  set f [open $def.mag]; set text [read $f]; close $f
  set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
  set out {}; set current ""
  foreach line [split $text \n] {
    if {[regexp {^<< (\S+) >>} $line -> current]} continue
    if {$current ne "checkpaint" && ($layer eq "*" || $current eq $layer) &&
        [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
      lappend out [list [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
    }
  }
  return $out
}
proc bounds {rects} {
  set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
  foreach r $rects {
    lassign $r a b c d
    set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
    set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
  }
  list $x1 $y1 $x2 $y2
}
proc touch {a b} {
  lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
  expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}
# touching rectangles joined into the bounding boxes of their groups
proc groups {rects} {
  set out {}
  foreach r $rects {
    set joined $r; set rest {}
    foreach g $out { if {[touch $g $joined]} { set joined [bounds [list $g $joined]] } else { lappend rest $g } }
    lappend rest $joined; set out $rest
  }
  set changed 1
  while {$changed} {
    set changed 0; set merged {}
    foreach g $out {
      set hit -1
      for {set i 0} {$i < [llength $merged]} {incr i} { if {[touch [lindex $merged $i] $g]} { set hit $i; break } }
      if {$hit < 0} { lappend merged $g } else { lset merged $hit [bounds [list [lindex $merged $hit] $g]]; set changed 1 }
    }
    set out $merged
  }
  return $out
}

# generate makes a kit cell aside and returns its size; put moves it to (x, y), lower left,
# and keeps the frame {def dx dy flip ysum} that maps the cell's coordinates onto the layout.
proc generate {inst device params {flip 0}} {
  set p [sky130::${device}_defaults]
  foreach {k v} $params { dict set p $k $v }
  # a fresh spot each time, because Magic refuses an identical cell on top of another
  set x [expr {[incr ::generated] * 200.0}]
  setbox $x -3000 $x -3000
  magic::gencell sky130::$device $inst {*}$p
  set def [instance list celldef $inst]
  writeall force $def
  if {$flip} { select cell $inst; upsidedown; select clear }
  set ::flip($inst) $flip
  return [size_of $inst]
}
proc size_of {inst} {
  select cell $inst
  lassign [box values] ix1 iy1 ix2 iy2
  select clear
  list [expr {($ix2-$ix1)*0.005}] [expr {($iy2-$iy1)*0.005}]
}
proc put {inst x y} {
  select cell $inst
  move to [um $x] [um $y]
  select cell $inst
  lassign [box values] ix1 iy1 ix2 iy2
  select clear
  set def [instance list celldef $inst]
  lassign [bounds [cell_rects $def *]] bx1 by1 bx2 by2
  set s 0.005
  set ::frame($inst) [list $def [expr {$ix1*$s - $bx1}] [expr {$iy1*$s - $by1}] $::flip($inst) [expr {($iy1+$iy2)*$s}]]
  set ::bbox($inst) [list [expr {$ix1*$s}] [expr {$iy1*$s}] [expr {$ix2*$s}] [expr {$iy2*$s}]]
}
proc placed {inst r} {
  lassign $::frame($inst) def dx dy flip ysum
  lassign $r a b c d
  if {$flip} {
    list [expr {$a+$dx}] [expr {$ysum-($d+$dy)}] [expr {$c+$dx}] [expr {$ysum-($b+$dy)}]
  } else {
    list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}]
  }
}

# Terminals of a generated MOS: metal1 groups sorted by the contact under them.
proc mos_terminals {inst} {
  set def [lindex $::frame($inst) 0]
  set contacts {}
  foreach {layer kind} {pdiffc sd ndiffc sd polycont g nsubdiffcont b psubdiffcont b} {
    foreach c [cell_rects $def $layer] { lappend contacts [list $kind $c] }
  }
  set stripes {}; set pads {}; set bars {}
  foreach g [groups [cell_rects $def metal1]] {
    set kind ""
    foreach c $contacts { if {[touch [lindex $c 1] $g]} { set kind [lindex $c 0]; break } }
    set r [placed $inst $g]
    switch $kind { sd { lappend stripes $r } g { lappend pads $r } b { lappend bars $r } }
  }
  set ::stripes($inst) [lsort -real -index 0 $stripes]
  set ::bars($inst) [lsort -real -index 0 $bars]
  lassign $::bbox($inst) x1 y1 x2 y2
  set mid [expr {($y1+$y2)/2.0}]
  set ::toppads($inst) {}; set ::botpads($inst) {}
  foreach r [lsort -real -index 0 $pads] {
    if {[lindex $r 1] > $mid} { lappend ::toppads($inst) $r } else { lappend ::botpads($inst) $r }
  }
}

proc cx {r} { lassign $r a b c d; expr {($a+$c)/2.0} }
proc cy {r} { lassign $r a b c d; expr {($b+$d)/2.0} }

# NETS OF EVERY PLACED DEVICE
# info(NAME) = {generator w_finger l nf {d g s b}}
foreach {name kind w l nf nets} $devices {
  set info($name) [list sky130_fd_pr__$kind [expr {double($w)/$nf}] $l $nf $nets]
}
lassign $unit kind w l nf
lassign $dummy dkind dw dl dnf
set rowname {I1 I2}
foreach letters $input_rows rname $rowname {
  set names {}
  foreach letter $letters {
    set n [incr count($letter)]
    set info($letter$n) [list sky130_fd_pr__$kind [expr {double($w)/$nf}] $l $nf [dict get $input_nets $letter]]
    lappend names $letter$n
  }
  set info(${rname}dl) [list sky130_fd_pr__$dkind [expr {double($dw)/$dnf}] $dl $dnf {tsb tsb tsb tsb}]
  set info(${rname}dr) $info(${rname}dl)
  set n [expr {[llength $names]/2}]
  set inputs($rname) [list [concat ${rname}dl [lrange $names 0 $n-1]] [concat [lrange $names $n end] ${rname}dr]]
}
set floor {}
foreach {rname body left centre right} $rows {
  if {[info exists inputs($rname)]} { lassign $inputs($rname) left right }
  lappend floor [list $rname $body $left $centre $right]
}

# Gates taken from the bottom pads down to the channel below (long gates only, whose pads
# are far enough from the stripes' drops).
set gate_down {Mtg Mc10 Mc9 M10 M9 M14 M13 Nh1 Nh2 Mpr Mr1 Mr2 Mr3 Mr4}
# Short gates: the two stripes are too close for two via stacks side by side, so each
# stripe's drop is moved aside on metal2.
proc jogged {name} { expr {[lindex $::info($name) 2] < 0.3} }

proc row_devices {row} { lassign $row rname body left centre right; concat $left $centre $right }
proc nets_of {name} { lindex $::info($name) 4 }

# Nets each channel needs, from the row below (gates up) and the row above (the rest).
# Nets reached only from below get the lowest tracks and those reached only from above the
# highest, so that drops coming from the two sides do not overlap.
proc channel_nets {below above {from_below {}} {from_above {}}} {
  if {$below ne ""} {
    foreach name [row_devices $below] {
      if {$name ni $::gate_down} { lappend from_below [lindex [nets_of $name] 1] }
    }
  }
  if {$above ne ""} {
    set rail [lindex $above 1]
    foreach name [row_devices $above] {
      lassign [nets_of $name] d g s b
      foreach net [list $d $s] { if {$net ne $rail} { lappend from_above $net } }
      if {$b ne $rail} { lappend from_above $b }
      if {$name in $::gate_down} { lappend from_above $g }
    }
  }
  set from_below [lsort -unique $from_below]; set from_above [lsort -unique $from_above]
  set both {}; set low {}; set high {}
  foreach net $from_below { if {$net in $from_above} { lappend both $net } else { lappend low $net } }
  foreach net $from_above { if {$net ni $from_below} { lappend high $net } }
  concat $low $both $high
}

# CHANNELS AND DROPS
# A channel holds one metal2 track per net; drops are metal3 from a device up or down to
# the track of their net.  span(channel,net) keeps each track's extent.
proc open_channel {chan y nets rail} {
  set ::rail_net($chan) $rail
  set t [expr {$y + 1.2}]
  set last ""
  foreach net $nets {
    if {$last ne "" && ($net in $::spaced || $last in $::spaced)} { set t [expr {$t + $::track_pitch}] }
    set ::track($chan,$net) $t
    set t [expr {$t + $::track_pitch}]
    set last $net
  }
  set top [expr {$t + ($rail ne "" ? 1.2 : 0.6)}]
  set ::rail_y($chan) [expr {$top - 0.6}]
  return $top
}
proc extend {chan net x} {
  lappend ::landings($chan,$net) $x
  if {![info exists ::span($chan,$net)]} { set ::span($chan,$net) [list $x $x]; return }
  lassign $::span($chan,$net) a b
  set ::span($chan,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
# metal3 from a via stack at (x, y) to the net's track in the channel, or to the rail
proc drop {chan net x y} {
  if {$net eq $::rail_net($chan)} {
    set ty $::rail_y($chan)
    vwire metal3 $x $y $ty
    via2 $x $ty; via1 $x $ty
    return
  }
  if {![info exists ::track($chan,$net)]} { error "no track for $net in channel $chan" }
  set ty $::track($chan,$net)
  vwire metal3 $x $y $ty
  via2 $x $ty
  extend $chan $net $x
}
# metal4 plate stub of a capacitor down or up to its track
proc drop4 {chan net x y} {
  set ty $::track($chan,$net)
  vwire metal4 $x $y $ty
  via3 $x $ty; via2 $x $ty; pad metal3 $x $ty
  extend $chan $net $x
}

# Wiring of one placed MOS: stripes down, gate up (or down), body to the rail or down.
proc wire_mos {name below above rail} {
  lassign [nets_of $name] d g s b
  set stripes $::stripes($name)
  for {set i 0} {$i < [llength $stripes]} {incr i} {
    set r [lindex $stripes $i]
    set net [expr {$i % 2 ? $d : $s}]
    set x [cx $r]; set y [expr {[lindex $r 1] + 0.2}]
    if {[jogged $name]} {
      set to [expr {$i % 2 ? $x + 0.5 : $x - 0.5}]
      via1 $x $y v v
      hwire metal2 $y $x $to 0.26
      via2 $to $y
      drop $below $net $to $y
    } else {
      via1 $x $y; via2 $x $y
      drop $below $net $x $y
    }
  }
  if {$name in $::gate_down} {
    set pads $::botpads($name); set chan $below
  } else {
    set pads $::toppads($name); set chan $above
  }
  # both rows of gate pads strapped, the unused row too: alone, its pads are under the
  # minimum metal1 area
  foreach row_of_pads [list $::toppads($name) $::botpads($name)] {
    lassign [lindex $row_of_pads 0] px1 py1; lassign [lindex $row_of_pads end] - - px2 py2
    rect metal1 [expr {min($px1, ($px1+$px2)/2 - 0.2)}] $py1 [expr {max($px2, ($px1+$px2)/2 + 0.2)}] $py2
  }
  # via2 set off the pad, clear of the stripes' via stacks
  set pad [lindex $pads [expr {[llength $pads]/2}]]
  set x [cx $pad]; set y [cy $pad]
  set y2 [expr {$y + ($chan eq $above ? 0.4 : -0.4)}]
  via1 $x $y h h
  via2 $x $y2
  rect metal2 [expr {$x-0.19}] [expr {$y-0.13*($y2>$y ? 1 : -1)}] [expr {$x+0.19}] [expr {$y2+0.19*($y2>$y ? 1 : -1)}]
  drop $chan $g $x $y2
  set bars $::bars($name)
  if {$b eq $rail} {
    foreach bar $bars {
      lassign $bar x1 y1 x2 y2
      rect metal1 $x1 $::rail_y($below) $x2 $y1
    }
  } else {
    set bar [lindex $bars 0]
    set x [cx $bar]; set y [expr {[lindex $bar 1] + 0.35}]
    set to [expr {$x - 0.7}]
    via1 $x $y v v
    hwire metal2 $y $x $to 0.26
    via2 $to $y
    drop $below $b $to $y
  }
}

# ----------------------------------------------------------------------------------------
# BUILD
file mkdir build/layout
cd build/layout
# a new top cell: load would otherwise read the last build's
file delete -force aegna_core.mag
load aegna_core

# DEVICE ROWS
proc place_row {row y} {
  lassign $row rname body left centre right
  foreach name [row_devices $row] {
    lassign $::info($name) device w l nf
    lassign [generate $name $device [list w $w l $l nf $nf viagl 100 viagr 100]] width($name) height($name)
  }
  set g $::gap
  set wc [expr {-$g}]
  foreach name $centre { set wc [expr {$wc + $width($name) + $g}] }
  set wc [expr {max($wc, 0)}]
  set x [expr {-$wc/2.0}]
  foreach name $centre { put $name $x $y; set x [expr {$x + $width($name) + $g}] }
  set x [expr {$wc/2.0 + $g/2.0 + ([llength $centre] ? $g/2.0 : 0)}]
  foreach name $right { put $name $x $y; set x [expr {$x + $width($name) + $g}] }
  set x [expr {-$wc/2.0 - $g/2.0 - ([llength $centre] ? $g/2.0 : 0)}]
  foreach name [lreverse $left] { set x [expr {$x - $width($name)}]; put $name $x $y; set x [expr {$x - $g}] }
  set top $y
  foreach name [row_devices $row] {
    mos_terminals $name
    set top [expr {max($top, [lindex $::bbox($name) 3])}]
  }
  return $top
}

# Place a list of cells side by side, centred on x = 0, at height y.
proc place_centred {names widths space y} {
  set x [expr {-([tcl::mathop::+ {*}$widths] + $space*([llength $widths]-1))/2.0}]
  foreach name $names w $widths {
    put $name $x $y
    set x [expr {$x + $w + $space}]
  }
}

# First x at or next to x0 that keeps min away from every x in avoid.
proc clear_x {x0 avoid min} {
  for {set i 0} {$i < 200} {incr i} {
    set x [expr {$x0 + ($i % 2 ? 1 : -1)*0.25*(($i+1)/2)}]
    set ok 1
    foreach a $avoid { if {abs($x - $a) < $min} { set ok 0; break } }
    if {$ok} { return $x }
  }
  error "no clear x near $x0"
}

# Capacitor plates: the top plate by a metal4 stub, the bottom plate by a metal3 stub.
proc plates {name} {
  set def [lindex $::frame($name) 0]
  set top [placed $name [bounds [cell_rects $def mimcapcontact]]]
  set bottom [placed $name [bounds [cell_rects $def metal3]]]
  list $top $bottom
}
proc wire_cap {name chan side avoid} {
  lassign [dict get $::cap_nets_of $name] top_net bottom_net
  lassign [plates $name] top bottom
  set edge [expr {$side eq "up" ? 3 : 1}]
  drop4 $chan $top_net [clear_x [cx $top] $avoid 1.2] [lindex $top $edge]
  set x [clear_x [expr {[cx $bottom] + 0.3*([lindex $bottom 2] - [lindex $bottom 0])}] $avoid 1.6]
  drop $chan $bottom_net $x [lindex $bottom $edge]
}

# RESISTOR BANK AND CAPACITORS
# The serpentines are turned upside down, so their ends face the channel above, where the
# folding mirror takes them.  The Miller capacitors sit over the bank's upper half, next to
# the second stage; the CMFB's capacitors over its lower half, next to the CMFB.
set cap_params {}
foreach {name w l nets} $capacitors {
  dict set cap_params $name [list w $w l $l wmax $w lmax $l]
  dict set cap_nets_of $name $nets
}
set miller_caps {Cx1 Cc1 Cc2 Cx2}
set cmfb_caps {Ca1 Ch Cw Ca2}
set cmfb_cap_nets [concat {*}[lmap name $cmfb_caps { dict get $cap_nets_of $name }]]
set bank_nets [lsort -unique [concat {*}[lmap {name legs ends} $resistors { set ends }]]]
set bank_extra [concat [lsearch -all -inline -not $bank_nets vss] \
  {*}[lmap name $miller_caps { dict get $cap_nets_of $name }]]

proc place_bank {y} {
  set names {}; set widths {}
  foreach {name legs ends} $::resistors {
    lassign [generate $name sky130_fd_pr__res_high_po_0p35 [list l $::leg nx $legs snake 1 guard 0] 1] w h
    lappend names $name; lappend widths $w
  }
  place_centred $names $widths 1.5 $y
  set top [expr {$y + $h}]
  set ::bank_ends {}
  foreach {name legs ends} $::resistors {
    set def [lindex $::frame($name) 0]
    set contacts [lsort -real -index 0 [lmap r [cell_rects $def xpolycontact] { placed $name $r }]]
    foreach r $contacts net $ends { lappend ::bank_ends [list $net [cx $r] [expr {[lindex $r 3] - 0.3}]] }
  }
  foreach group [list $::miller_caps $::cmfb_caps] space {8.0 4.0} {
    set widths {}; set heights {}
    foreach name $group {
      lassign [generate $name sky130_fd_pr__cap_mim_m3_1 [dict get $::cap_params $name]] w h
      lappend widths $w; lappend heights $h
    }
    if {$group eq $::miller_caps} {
      place_centred $group $widths $space [expr {$top - 5.0 - [tcl::mathfunc::max {*}$heights]}]
    } else {
      place_centred $group $widths $space [expr {$y + 3.0}]
    }
  }
  return $top
}

proc wire_bank {below above} {
  set avoid [lmap e $::bank_ends { lindex $e 1 }]
  foreach e $::bank_ends {
    lassign $e net x y
    mcon $x $y; via1 $x $y; via2 $x $y
    drop $above $net $x $y
  }
  foreach name $::miller_caps { wire_cap $name $above up $avoid }
  foreach name $::cmfb_caps { wire_cap $name $below down {} }
}

# ROWS AND CHANNELS, FROM THE BOTTOM
set rails {}
set below ""
set chan_below ""
set level_top 0.0
set k 0
foreach row [concat $floor [list {}]] {
  set chan ch$k
  set rname [lindex $row 0]
  set body [lindex $row 1]
  set rail [expr {$body in {vdd vss} ? $body : ""}]
  set up_extra [expr {[lindex $below 0] eq "BANK" ? $bank_extra : {}}]
  set down_extra [expr {$rname eq "BANK" ? $cmfb_cap_nets : {}}]
  set nets [channel_nets $below $row $up_extra $down_extra]
  set channel_top [open_channel $chan $level_top $nets $rail]
  if {$rail ne ""} { lappend rails [list $chan $rail] }
  if {[lindex $below 0] eq "BANK"} {
    wire_bank $chan_below $chan
  } elseif {$below ne ""} {
    foreach name [row_devices $below] { wire_mos $name $chan_below $chan [lindex $below 1] }
  }
  if {$row eq ""} break
  if {$rname eq "BANK"} {
    set level_top [place_bank $channel_top]
  } else {
    set level_top [place_row $row $channel_top]
  }
  set below $row; set chan_below $chan
  incr k
}

# TRUNKS
# A net on more than one channel, and each supply, gets a metal4 trunk in the street
# on its side; vdd and vss also reach every row rail there.  The streets run beside the
# transistor rows and over the bank's outer serpentines.
set half 0
foreach inst [array names info] {
  lassign $bbox($inst) x1 y1 x2 y2
  set half [expr {max($half, abs($x1), abs($x2))}]
}
set street [expr {$half + 3.0}]
set trunk_nets {}
foreach key [array names span] {
  lassign [split $key ,] chan net
  dict lappend trunk_nets $net $chan
}
foreach {chan net} [join $rails] { dict lappend trunk_nets $net rail:$chan }
# the half of the trunks whose tracks lie further left go to the left street
set order {}
foreach net [dict keys $trunk_nets] {
  set stops [dict get $trunk_nets $net]
  if {[llength $stops] < 2} continue
  set sum 0; set n 0
  foreach chan $stops {
    if {[string match rail:* $chan]} continue
    lassign $span($chan,$net) a b
    set sum [expr {$sum + $a + $b}]; incr n 2
  }
  lappend order [list $net [expr {$n ? $sum/$n : 0}]]
}
set order [lsort -real -index 1 $order]
set next(left) [expr {-$street}]; set next(right) $street
set last(left) ""; set last(right) ""
# the streets run over the bank's outer serpentines: a trunk's landings must keep clear of
# the metal3 drops from the serpentines' ends
set bank_xs [lmap e $bank_ends { lindex $e 1 }]
proc clear_of {x xs min} {
  foreach a $xs { if {abs($x - $a) < $min} { return 0 } }
  return 1
}
foreach entry $order {
  set net [lindex $entry 0]
  set stops [dict get $trunk_nets $net]
  set side [expr {[lsearch $order $entry] < [llength $order]/2 ? "left" : "right"}]
  set dir [expr {$side eq "left" ? -1 : 1}]
  if {$last($side) ne "" && ($net in $spaced || $last($side) in $spaced)} {
    set next($side) [expr {$next($side) + $dir*$trunk_pitch}]
  }
  set x $next($side)
  while {![clear_of $x $bank_xs 0.8]} { set x [expr {$x + $dir*0.3}] }
  set next($side) [expr {$x + $dir*$trunk_pitch}]
  set last($side) $net
  set ys {}
  foreach chan $stops {
    if {[string match rail:* $chan]} {
      set y $rail_y([string range $chan 5 end])
      via3 $x $y; via2 $x $y; via1 $x $y; pad metal2 $x $y; pad metal3 $x $y
    } else {
      set y $track($chan,$net)
      via3 $x $y; via2 $x $y; pad metal3 $x $y
      extend $chan $net $x
    }
    lappend ys $y
  }
  vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# TRACKS AND RAILS
foreach key [array names span] {
  lassign [split $key ,] chan net
  lassign $span($key) a b
  hwire metal2 $track($chan,$net) $a $b
  # landings closer than the metal3 spacing allows are joined on metal3
  set xs [lsort -real $landings($key)]
  foreach p [lrange $xs 0 end-1] q [lrange $xs 1 end] {
    if {$q - $p < 0.8} { hwire metal3 $track($chan,$net) $p $q 0.33 }
  }
}
set rail_ends [list [expr {$next(left) - 1.0}] [expr {$next(right) + 1.0}]]
foreach {chan net} [join $rails] {
  hwire metal1 $rail_y($chan) {*}$rail_ends 0.4
}

# PORTS
set index 0
foreach net {gp gn outp outn vcm vbp vbpc vbnc vbcm pd pd_b} {
  set chan [lindex [lsort -dictionary [lmap key [array names span *,$net] { lindex [split $key ,] 0 }]] 0]
  lassign $span($chan,$net) a b
  port_label $net metal2 [expr {($a+$b)/2.0}] $track($chan,$net)
  port index [incr index]
}
foreach net {vdd vss} {
  set chan [lindex [lsearch -inline -index 1 $rails $net] 0]
  port_label $net metal1 [lindex $rail_ends 0] $rail_y($chan)
  port index [incr index]
}

select top cell
puts "aegna_core: rows [format %.1f [expr {2*$half}]] um wide, streets to [format %.1f $next(right)] um"
save aegna_core
gds write aegna_core.gds
quit -noprompt
