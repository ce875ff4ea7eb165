# rcref_integrator core from the sky130 device generators, with hand placement and wiring.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rcref_integrator.tcl

set gds_path build/layout/rcref_integrator.gds
if {[info exists env(RCREF_LAYOUT_GDS)]} {set gds_path $env(RCREF_LAYOUT_GDS)}

# devices
# Each row is filled from left to right in the order given. A MOS line is
# name kind w l nets dirs [gap]: nets are drain gate source body, and each
# dir sends that terminal's stub up (u) to the channel above the row, down (d)
# to the channel below, or nowhere (-). A resistor line is name res l segments
# {a b body} dirs [gap]; a is the bottom end of the first segment and b the
# free end of the last. A capacitor line is name mim w l {top bottom} dirs.
# A negative gap overlaps the guard rings of neighbours, whose shared ring
# then needs one body stub.

set rows {
    {
        {xota.xrxref     res 21.25 8 {sm xref vss}      ddd}
        {xota.xrdg1      res 22   1  {sm s1 vss}        dud   2.0}
        {xota.xrdg2      res 22   1  {sm s2 vss}        du-  -0.42}
        {xbias.xryref    res 20   14 {vdda yref vss}     ddd   2.0}
    }
    {
        {xbias.xoffn     nfet     0.5  0.15 {ib enb vss vss}       udud}
        {xbias.xoffc     nfet     0.5  0.15 {vbnc enb vss vss}     udud}
        {xbias.xdbnc     nfet     0.42 8    {vbnc vbnc vss vss}    uuuu}
        {xbias.xdn.1     nfet     2    2    {ib ib vss vss}        uuuu}
        {xbias.xdn.2     nfet     2    2    {ib ib vss vss}        uuuu}
        {xbias.xmp       nfet     2    2    {vbp ib vss vss}       uuuu}
        {xbias.xvbpc1    nfet     2    2    {bpc ib vss vss}       uuuu}
        {xbias.xvbpc2    nfet     2    2    {vbpc ib bpc vss}      uuuu}
        {xbias.xyref     nfet     2    2    {yref ib vss vss}      uuuu}
        {xota.xxrn       nfet     2    2    {sm ib vss vss}        uuuu}
        {xbn1.xsk1       nfet     2    2    {n1f1 ib vss vss}      uuuu}
        {xbn1.xsk2       nfet     2    2    {n1f2 ib vss vss}      uuuu}
        {xota.xtl1.1     nfet     2    2    {s1 vtc vss vss}       uuuu}
        {xota.xtl2.1     nfet     2    2    {s2 vtc vss vss}       uuuu}
        {xota.xtl1.2     nfet     2    2    {s1 vtc vss vss}       uuuu}
        {xota.xtl2.2     nfet     2    2    {s2 vtc vss vss}       uuuu}
        {xota.xtl2.3     nfet     2    2    {s2 vtc vss vss}       uuuu}
        {xota.xtl1.3     nfet     2    2    {s1 vtc vss vss}       uuuu}
        {xota.xtl2.4     nfet     2    2    {s2 vtc vss vss}       uuuu}
        {xota.xtl1.4     nfet     2    2    {s1 vtc vss vss}       uuuu}
        {xbn2.xsk1       nfet     2    2    {n2f1 ib vss vss}      uuuu}
        {xbn2.xsk2       nfet     2    2    {n2f2 ib vss vss}      uuuu}
        {xcm.xtd1        nfet     2    2    {vtc vtc td vss}       uuuu}
        {xcm.xtd2        nfet     2    2    {td vtc vss vss}       uuuu}
        {xcm.xrc         nfet     2    1    {vbc vbc tr vss}       uuuu}
        {xcm.xsc         nfet     2    1    {vps vbc cts vss}      uuuu}
        {xcm.xoff1       nfet     0.5  0.15 {vtc enb vss vss}      udud}
        {xcm.xoff2       nfet     0.5  0.15 {vbc enb vss vss}      udud}
    }
    {
        {xcm.xrt1        nfet_lvt 0.42 10   {tr vcmo vss vss}      dddd}
        {xcm.xrt2        nfet_lvt 0.42 10   {tr vcmo vss vss}      dddd}
        {xbn1.xtail      pfet     4    1    {n1ts vbp vdda vdda}   uuuu}
        {xbn1.xld1       pfet     1    1    {n1o1 n1o1 vdda vdda}  uuuu}
        {xbn1.xld2       pfet     1    1    {gn1 n1o1 vdda vdda}   uuuu}
        {xbn1.xinr       pfet_lvt 4    0.5  {n1f1 xref n1ts n1ts}  duuu}
        {xbn1.xinp       pfet_lvt 4    0.5  {n1f2 x1 n1ts n1ts}    duuu}
        {xbn1.xcs1       nfet     2    0.5  {n1o1 vbnc n1f1 vss}   uudd}
        {xbn1.xcs2       nfet     2    0.5  {gn1 vbnc n1f2 vss}    uudd}
        {xota.xin1.1     nfet     5    0.5  {x1 g1 s1 vss}         uudd}
        {xota.xin2.1     nfet     5    0.5  {x2 g2 s2 vss}         uudd}
        {xota.xin2.2     nfet     5    0.5  {x2 g2 s2 vss}         uudd}
        {xota.xin1.2     nfet     5    0.5  {x1 g1 s1 vss}         uudd}
        {xbn2.xcs2       nfet     2    0.5  {gn2 vbnc n2f2 vss}    uudd}
        {xbn2.xcs1       nfet     2    0.5  {n2o1 vbnc n2f1 vss}   uudd}
        {xbn2.xinp       pfet_lvt 4    0.5  {n2f2 x2 n2ts n2ts}    duuu}
        {xbn2.xinr       pfet_lvt 4    0.5  {n2f1 xref n2ts n2ts}  duuu}
        {xbn2.xld2       pfet     1    1    {gn2 n2o1 vdda vdda}   uuuu}
        {xbn2.xld1       pfet     1    1    {n2o1 n2o1 vdda vdda}  uuuu}
        {xbn2.xtail      pfet     4    1    {n2ts vbp vdda vdda}   uuuu}
        {xcm.xst1        nfet_lvt 0.42 10   {cts op vss vss}       dddd}
        {xcm.xst2        nfet_lvt 0.42 10   {cts on vss vss}       dddd}
    }
    {
        {xbn1.xcc        mim      8    8    {gn1 vss}              dd}
        {xota.xcin1      nfet_lvt 1    0.15 {g1 chin ap vss}       dudd}
        {xota.xcin4      nfet_lvt 1    0.15 {g1 chinb an vss}      dudd}
        {xota.xcin3      nfet_lvt 1    0.15 {g2 chinb ap vss}      dudd}
        {xota.xcin2      nfet_lvt 1    0.15 {g2 chin an vss}       dudd}
        {xota.xcip1      pfet_lvt 8    0.35 {g1 chinb ap vdda}     dudd}
        {xota.xcip4      pfet_lvt 8    0.35 {g1 chin an vdda}      dudd}
        {xota.xcip3      pfet_lvt 8    0.35 {g2 chin ap vdda}      dudd}
        {xota.xcip2      pfet_lvt 8    0.35 {g2 chinb an vdda}     dudd}
        {xota.xcn1       nfet_lvt 10   0.5  {o1 gn1 x1 vss}        uddd}
        {xota.xcn2       nfet_lvt 10   0.5  {o2 gn2 x2 vss}        uddd}
        {xota.xcon1      nfet_lvt 1    0.15 {o1 chout on vss}      udud}
        {xota.xcon3      nfet_lvt 1    0.15 {o1 choutb op vss}     udud}
        {xota.xcon4      nfet_lvt 1    0.15 {o2 choutb on vss}     udud}
        {xota.xcon2      nfet_lvt 1    0.15 {o2 chout op vss}      udud}
        {xota.xrsn       nfet_lvt 4    0.15 {op rst on vss}        udud}
        {xirn            nfet     0.42 0.15 {rstb rst vss vss}     udud}
        {xienn           nfet     0.42 0.15 {enb en vss vss}       udud}
        {xbn2.xcc        mim      8    8    {gn2 vss}              dd}
    }
    {
        {xbp1.xtail      nfet     2    2    {p1ts ib vss vss}      dddd}
        {xbp1.xinr       nfet_lvt 4    0.5  {p1f1 yref p1ts vss}   uudd}
        {xbp1.xinp       nfet_lvt 4    0.5  {p1f2 y1 p1ts vss}     uudd}
        {xbp1.xld1       nfet     1    1    {p1o1 p1o1 vss vss}    uuuu}
        {xbp1.xld2       nfet     1    1    {gp1 p1o1 vss vss}     uuuu}
        {xbp1.xcc        mim      8    8    {gp1 vss}              uu}
        {xota.xcp1       pfet_lvt 10   0.5  {o1 gp1 y1 vdda}       duuu}
        {xota.xcp2       pfet_lvt 10   0.5  {o2 gp2 y2 vdda}       duuu}
        {xota.xcop1      pfet_lvt 2    0.35 {o1 choutb on vdda}    dudu}
        {xota.xcop3      pfet_lvt 2    0.35 {o1 chout op vdda}     dudu}
        {xota.xcop4      pfet_lvt 2    0.35 {o2 chout on vdda}     dudu}
        {xota.xcop2      pfet_lvt 2    0.35 {o2 choutb op vdda}    dudu}
        {xota.xrsp       pfet_lvt 4    0.35 {op rstb on vdda}      dudu}
        {xirp            pfet     0.84 0.15 {rstb rst vdda vdda}   dudu}
        {xienp           pfet     0.84 0.15 {enb en vdda vdda}     dudu}
        {xbp2.xcc        mim      8    8    {gp2 vss}              uu}
        {xbp2.xld2       nfet     1    1    {gp2 p2o1 vss vss}     uuuu}
        {xbp2.xld1       nfet     1    1    {p2o1 p2o1 vss vss}    uuuu}
        {xbp2.xinp       nfet_lvt 4    0.5  {p2f2 y2 p2ts vss}     uudd}
        {xbp2.xinr       nfet_lvt 4    0.5  {p2f1 yref p2ts vss}   uudd}
        {xbp2.xtail      nfet     2    2    {p2ts ib vss vss}      dddd}
    }
    {
        {xbias.xoffp     pfet     0.5  0.15 {vbp en vdda vdda}     dudd}
        {xbias.xdp       pfet     4    1    {vbp vbp vdda vdda}    dddd}
        {xbias.xvbnc1    pfet     4    1    {bnc vbp vdda vdda}    dddd}
        {xbias.xvbnc2    pfet     4    1    {vbnc vbp bnc vdda}    dddd}
        {xbias.xdbpc     pfet     0.42 4    {vbpc vbpc vdda vdda}  dddd}
        {xota.xxrp       pfet     4    1    {xref vbp vdda vdda}   dddd}
        {xbp1.xsk1       pfet     4    1    {p1f1 vbp vdda vdda}   dddd}
        {xbp1.xsk2       pfet     4    1    {p1f2 vbp vdda vdda}   dddd}
        {xbp1.xcs1       pfet     2    0.5  {p1o1 vbpc p1f1 vdda}  dudd}
        {xbp1.xcs2       pfet     2    0.5  {gp1 vbpc p1f2 vdda}   dudd}
        {xota.xld1.1     pfet     4    1    {y1 vbp vdda vdda}     dddd}
        {xota.xld2.1     pfet     4    1    {y2 vbp vdda vdda}     dddd}
        {xota.xld1.2     pfet     4    1    {y1 vbp vdda vdda}     dddd}
        {xota.xld2.2     pfet     4    1    {y2 vbp vdda vdda}     dddd}
        {xota.xld2.3     pfet     4    1    {y2 vbp vdda vdda}     dddd}
        {xota.xld1.3     pfet     4    1    {y1 vbp vdda vdda}     dddd}
        {xota.xld2.4     pfet     4    1    {y2 vbp vdda vdda}     dddd}
        {xota.xld1.4     pfet     4    1    {y1 vbp vdda vdda}     dddd}
        {xbp2.xcs2       pfet     2    0.5  {gp2 vbpc p2f2 vdda}   dudd}
        {xbp2.xcs1       pfet     2    0.5  {p2o1 vbpc p2f1 vdda}  dudd}
        {xbp2.xsk2       pfet     4    1    {p2f2 vbp vdda vdda}   dddd}
        {xbp2.xsk1       pfet     4    1    {p2f1 vbp vdda vdda}   dddd}
        {xcm.xrs1        pfet     4    1    {rm vbp vdda vdda}     dddd}
        {xcm.xrs2        pfet     4    1    {vbc vbp rm vdda}      dddd}
        {xcm.xsd1        pfet     4    1    {dm vps vdda vdda}     dddd}
        {xcm.xsd2        pfet     4    1    {vps vps dm vdda}      dddd}
        {xcm.xtm1        pfet     4    1    {tm vps vdda vdda}     dddd}
        {xcm.xtm2        pfet     4    1    {vtc vps tm vdda}      dddd}
        {xcm.xoff3       pfet     0.5  0.15 {vps en vdda vdda}     dudd}
    }
    {
        {xota.xcintp     mim      63.2 63.2 {op vss}               dd}
        {xota.xcintn     mim      63.2 63.2 {on vss}               dd  3.0}
    }
}

# channels
# Channel k lies under row k. Tracks are listed from the bottom up. A net
# listed twice takes its lower track for stubs from below and its upper
# track for stubs from above, and its trunk joins the two.
set channels {
    {vss vdda sm xref yref}
    {s1 s2 vss enb}
    {vss ib vbnc vbp bpc vbpc yref sm vtc td vbc vps tr n1f1 n1f2 s1 s2 n2f1 n2f2 cts vss vcmo op on}
    {n1ts vbp n1o1 xref vbnc n2o1 n2ts vdda g1 g2 x2 x1 gn1 gn2 vss ap an chout choutb rst en}
    {chin chinb vss o1 o2 on op rstb enb p1ts ib vdda p2ts}
    {vdda yref vss choutb chout rstb rst en p1o1 p1f1 p1f2 y1 gp1 y2 gp2 p2o1 p2f2 p2f1 vdda vbp bnc vbnc vbpc xref rm vbc dm vps tm vtc}
    {en vbpc op vss on}
    {}
}

# trunks
# A net with tracks in more than one channel climbs on a metal4 trunk at
# this x (um); a port without a trunk is labelled on its track.
set trunks {
    sm 49.0  s1 61.2  s2 64.6  xref 58.0  yref 76.0  op 69.0  on 71.0
    vss 135.0  vdda 136.0  ib 137.0  vbp 138.0  vbnc 139.0  vbpc 140.0
    vtc 141.0  vbc 142.0  vps 143.0  enb 144.0  en 145.0  rst 146.0
    rstb 147.0  chout 148.0  choutb 149.0
}

set ports {vdda vss en ib vcmo ap an chin chinb chout choutb rst op on}

# drawing rules (um)
set pitch 0.8
set track_width 0.4
set trunk_width 0.4
set stub_width 0.28
set row_x0 0.0
set mos_gap 0.4
set well_gap 1.5
set channel_min 2.0

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# shapes kept for the spacing check
set shapes {}
proc keep {layer net x1 y1 x2 y2} {
    global shapes
    lappend shapes [list $layer $net $x1 $y1 $x2 $y2]
}

proc fail {message} {
    puts stderr "rcref_integrator layout: $message"
    exit 1
}

# device cells
set kit_name {
    nfet     sky130_fd_pr__nfet_01v8
    nfet_lvt sky130_fd_pr__nfet_01v8_lvt
    pfet     sky130_fd_pr__pfet_01v8
    pfet_lvt sky130_fd_pr__pfet_01v8_lvt
    res      sky130_fd_pr__res_high_po_0p35
    mim      sky130_fd_pr__cap_mim_m3_1
}

array set cell_size {}
proc device_cell {kind w l} {
    global kit_name cell_size
    set device [dict get $kit_name $kind]
    set cell [string map {. p} "rcref_integrator_${kind}_w${w}_l${l}"]
    if {[info exists cell_size($cell)]} {return $cell}
    switch $kind {
        res {set params [list w 0.35 l $l nx 1 m 1 guard 1 viagl 100]}
        mim {set params [list w $w l $l nx 1 ny 1]}
        default {set params [list w $w l $l nf 1 m 1 guard 1 topc 1 botc 1 viagl 100]}
    }
    load $cell -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    select top cell
    set bbox {}
    foreach value [box values] {lappend bbox [magic::i2u $value]}
    set cell_size($cell) $bbox
    return $cell
}

proc is_p {kind} {return [string match pfet* $kind]}

# terminal pads relative to the device centre: net x y dir role
proc mos_pads {kind w l nets dirs} {
    lassign $nets drain gate source body
    lassign [split $dirs {}] d_dir g_dir s_dir b_dir
    set sd [expr {$l / 2.0 + 0.145}]
    set ring [expr {$l / 2.0 + 0.715}]
    set gate_contact [expr {[is_p $kind] ? 0.32 : 0.275}]
    set pads {}
    if {$d_dir ne "-"} {lappend pads [list $drain [expr {-$sd}] 0 $d_dir sd]}
    if {$s_dir ne "-"} {lappend pads [list $source $sd 0 $s_dir sd]}
    if {$b_dir ne "-"} {lappend pads [list $body [expr {-$ring}] 0 $b_dir body]}

    # a gate stub beside a drain or source stub is shifted away from it
    set shift 0.0
    if {$l < 1.0} {
        if {$g_dir eq $d_dir && $g_dir eq $s_dir} {
            fail "gate and both diffusions on one side need l >= 1 ($nets)"
        } elseif {$g_dir eq $d_dir || $g_dir eq $s_dir} {
            if {$l < 0.5} {fail "gate beside a diffusion stub needs l >= 0.5 ($nets)"}
            set shift [expr {$g_dir eq $d_dir ? 0.13 : -0.13}]
        }
    }
    set sign [expr {$g_dir eq "u" ? 1 : -1}]
    set y_gate [expr {$sign * ($w / 2.0 + $gate_contact)}]
    lappend pads [list $gate $shift $y_gate $g_dir gate]
    return $pads
}

# placement
set devices {}
set row_height {}
set row_width {}
set row_index 0
foreach row $rows {
    set x $row_x0
    set height 0
    set previous ""
    foreach entry $row {
        lassign $entry name kind
        if {$kind eq "res"} {
            lassign $entry name kind l segments nets dirs gap
            set w 0.35
        } else {
            lassign $entry name kind w l nets dirs gap
            set segments 1
        }
        set cell [device_cell $kind $w $l]
        lassign $cell_size($cell) x1 y1 x2 y2
        set width [expr {$x2 - $x1}]

        # capacitors keep 1.34 um from unrelated metal3 in the channels
        if {$kind eq "mim"} {
            set y1 [expr {$y1 - 1.0}]
            set y2 [expr {$y2 + 1.0}]
        }
        set pitch_x $width
        if {$kind eq "res"} {set pitch_x 1.48}
        set class [expr {[is_p $kind] ? "n[lindex $nets 3]" : "p"}]
        if {$gap eq ""} {
            if {$previous eq "" || $previous eq $class} {set gap $mos_gap} else {set gap $well_gap}
            if {$previous eq ""} {set gap 0}
        }
        set x [expr {$x + $gap}]
        set centre [grid [expr {$x - $x1}]]
        lappend devices [list $name $kind $w $l $segments $nets $dirs $row_index $centre $cell $class]
        set x [expr {$centre + ($segments - 1) * $pitch_x + $x2}]
        set height [expr {max($height, $y2 - $y1)}]
        set previous $class
    }
    lappend row_height $height
    lappend row_width [expr {$x - $row_x0}]
    incr row_index
}
set row_count [llength $rows]

# rows are centred on the widest
set block_width [tcl::mathfunc::max {*}$row_width]
set placed {}
foreach device $devices {
    set row [lindex $device 7]
    set shift [grid [expr {($block_width - [lindex $row_width $row]) / 2.0}]]
    lappend placed [lreplace $device 8 8 [expr {[lindex $device 8] + $shift}]]
}
set devices $placed

# channel and row heights
set y 0.0
set row_centre {}
set track_y [dict create]
for {set k 0} {$k <= $row_count} {incr k} {
    set tracks [lindex $channels $k]
    set height [expr {max($channel_min, ([llength $tracks] + 1) * $pitch)}]
    set index 1
    foreach net $tracks {
        dict lappend track_y "$k $net" [expr {$y + $index * $pitch}]
        incr index
    }
    set y [expr {$y + $height}]
    if {$k < $row_count} {
        set h [lindex $row_height $k]
        lappend row_centre [grid [expr {$y + $h / 2.0}]]
        set y [expr {$y + $h}]
    }
}
set top_y $y

proc track_of {channel net dir where} {
    global track_y
    if {![dict exists $track_y "$channel $net"]} {
        fail "net $net has no track in channel $channel ($where)"
    }
    set ys [dict get $track_y "$channel $net"]
    return [expr {$dir eq "u" ? [lindex $ys 0] : [lindex $ys end]}]
}

# drawing
load rcref_integrator -silent
box values 0 0 0 0

# track reach: channel net -> list of x
set reach [dict create]
proc reach_add {channel net y x} {
    global reach
    dict lappend reach "$channel $net $y" $x
}

proc via1_pad {x y} {
    rect via1 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m1 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# a metal2 stub from a pad to its track
proc stub {net x y dir row where} {
    global stub_width
    set channel [expr {$dir eq "u" ? $row + 1 : $row}]
    set ty [track_of $channel $net $dir $where]
    set half [expr {$stub_width / 2.0}]
    set y1 [expr {min($y, $ty) - 0.19}]
    set y2 [expr {max($y, $ty) + 0.19}]
    rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    keep m2 $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2

    # a stub that lands next to a via of its own net joins that via on metal2
    global landed
    foreach other [dict_get_default $landed "$ty $net"] {
        if {abs($other - $x) < 0.6} {
            set x1 [expr {min($x, $other) - $half}]
            set x2 [expr {max($x, $other) + $half}]
            rect m2 $x1 [expr {$ty - 0.19}] $x2 [expr {$ty + 0.19}]
            keep m2 $net $x1 [expr {$ty - 0.19}] $x2 [expr {$ty + 0.19}]
            return
        }
    }
    dict lappend landed "$ty $net" $x
    via2_at $x $ty
    reach_add $channel $net $ty $x
}

proc dict_get_default {dictionary key} {
    if {[dict exists $dictionary $key]} {return [dict get $dictionary $key]}
    return {}
}
set landed [dict create]

# a metal4 stub from a capacitor plate to its track
proc plate_stub {net x y dir row where} {
    global trunk_width
    set channel [expr {$dir eq "u" ? $row + 1 : $row}]
    set ty [track_of $channel $net $dir $where]
    set half [expr {$trunk_width / 2.0}]
    set y1 [expr {min($y, $ty) - 0.2}]
    set y2 [expr {max($y, $ty) + 0.2}]
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    keep m4 $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    via3_at $x $ty
    reach_add $channel $net $ty $x
}

set wells {}
foreach device $devices {
    lassign $device name kind w l segments nets dirs row centre cell class
    set cy [lindex $row_centre $row]
    lassign $cell_size($cell) x1 y1 x2 y2
    switch $kind {
        res {
            set end [expr {$l / 2.0 + 1.0}]
            for {set i 0} {$i < $segments} {incr i} {
                set sx [expr {$centre + $i * 1.48}]
                box values 0 0 0 0
                getcell $cell child 0 0 parent ${sx}um ${cy}um
            }
            lassign $nets net_a net_b body
            lassign [split $dirs {}] a_dir b_dir body_dir

            # series links alternate between the top and bottom ends
            for {set i 0} {$i < $segments - 1} {incr i} {
                set sx [expr {$centre + $i * 1.48}]
                set ey [expr {$cy + ($i % 2 == 0 ? $end : -$end)}]
                via1_pad $sx $ey
                via1_pad [expr {$sx + 1.48}] $ey
                rect m2 [expr {$sx - 0.14}] [expr {$ey - 0.14}] [expr {$sx + 1.62}] [expr {$ey + 0.14}]
                keep m2 "$name.$i" [expr {$sx - 0.14}] [expr {$ey - 0.19}] [expr {$sx + 1.62}] [expr {$ey + 0.19}]
            }
            via1_pad $centre [expr {$cy - $end}]
            stub $net_a $centre [expr {$cy - $end}] d $row $name
            set last [expr {$centre + ($segments - 1) * 1.48}]
            set last_y [expr {$cy + ($segments % 2 == 1 ? $end : -$end)}]
            set last_dir [expr {$segments % 2 == 1 ? "u" : "d"}]
            via1_pad $last $last_y
            stub $net_b $last $last_y $last_dir $row $name
            if {$body_dir ne "-"} {
                set bx [expr {$centre - 0.74}]
                via1_pad $bx $cy
                stub $body $bx $cy $body_dir $row $name
            }
        }
        mim {
            box values 0 0 0 0
            getcell $cell child 0 0 parent ${centre}um ${cy}um
            lassign $nets top bottom
            lassign [split $dirs {}] top_dir bottom_dir
            set sign [expr {$top_dir eq "u" ? 1 : -1}]
            keep m4 $top [expr {$centre - $w / 2.0 - 0.535}] [expr {$cy - $l / 2.0 + 0.195}] \
                [expr {$centre + $w / 2.0 - 0.925}] [expr {$cy + $l / 2.0 - 0.195}]
            keep m4 $bottom [expr {$centre + $w / 2.0 + 0.43}] [expr {$cy - $l / 2.0 - 0.14}] \
                [expr {$centre + $w / 2.0 + 0.91}] [expr {$cy + $l / 2.0 + 0.14}]
            plate_stub $top [expr {$centre - 0.73}] [expr {$cy + $sign * ($l / 2.0 - 0.4)}] $top_dir $row $name
            plate_stub $bottom [expr {$centre + $w / 2.0 + 0.67}] [expr {$cy + $sign * ($l / 2.0 - 0.2)}] $bottom_dir $row $name
        }
        default {
            box values 0 0 0 0
            getcell $cell child 0 0 parent ${centre}um ${cy}um
            foreach pad [mos_pads $kind $w $l $nets $dirs] {
                lassign $pad net px py dir role
                set x [expr {$centre + $px}]
                set y [expr {$cy + $py}]
                if {$role eq "gate"} {
                    # the gate via sits just outside the poly contact
                    set sign [expr {$dir eq "u" ? 1 : -1}]
                    set vy [expr {$y + $sign * 0.2}]
                    rect m1 [expr {$x - 0.14}] [expr {min($y, $vy + $sign * 0.19)}] \
                        [expr {$x + 0.14}] [expr {max($y, $vy + $sign * 0.19)}]
                    set y $vy
                }
                via1_pad $x $y
                stub $net $x $y $dir $row $name
            }

            # the unused poly contact of a short gate is too small on metal1
            if {$l < 0.5} {
                set g_dir [string index $dirs 1]
                set sign [expr {$g_dir eq "u" ? -1 : 1}]
                set gate_contact [expr {[is_p $kind] ? 0.32 : 0.275}]
                set gy [expr {$cy + $sign * ($w / 2.0 + $gate_contact)}]
                rect m1 [expr {$centre - 0.145}] [expr {min($gy - $sign * 0.115, $gy + $sign * 0.3)}] \
                    [expr {$centre + 0.145}] [expr {max($gy - $sign * 0.115, $gy + $sign * 0.3)}]
            }
            if {[is_p $kind]} {
                lappend wells [list $row $class [expr {$centre + $x1}] [expr {$centre + $x2}] \
                    [expr {$cy + $y1}] [expr {$cy + $y2}]]
            }
        }
    }
}

# nwell between neighbours that share a body
set open {}
foreach well [concat $wells {{-1 - 0 0 0 0}}] {
    lassign $well row class x1 x2 y1 y2
    if {$open ne ""} {
        lassign $open o_row o_class o_x1 o_x2 o_y1 o_y2
        if {$o_row == $row && $o_class eq $class && $x1 - $o_x2 < 3.0} {
            set open [list $row $class $o_x1 $x2 [expr {min($o_y1, $y1)}] [expr {max($o_y2, $y2)}]]
            continue
        }
        rect nwell $o_x1 $o_y1 $o_x2 $o_y2
    }
    set open $well
}

# tracks
dict for {key xs} $reach {
    lassign $key channel net ty
    if {[dict exists $trunks $net]} {lappend xs [dict get $trunks $net]}
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    set half [expr {$track_width / 2.0}]
    rect m3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
    keep m3 $net $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
}

# every listed track must be used
dict for {key ys} $track_y {
    foreach ty $ys {
        if {![dict exists $reach "$key $ty"]} {fail "track [lindex $key 1] in channel [lindex $key 0] is not used"}
    }
}

# trunks
set label_at [dict create]
set climbs [dict create]
dict for {key xs} $reach {
    lassign $key channel net ty
    dict lappend climbs $net $ty
    if {![dict exists $label_at $net]} {dict set label_at $net [list m3 [lindex $xs 0] $ty]}
}
dict for {net ys} $climbs {
    if {[llength $ys] > 1 && ![dict exists $trunks $net]} {fail "net $net needs a trunk"}
    if {![dict exists $trunks $net]} continue
    set x [dict get $trunks $net]
    set half [expr {$trunk_width / 2.0}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    keep m4 $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach ty $ys {via3_at $x $ty}
    dict set label_at $net [list m4 $x $y2]
}

# spacing between different nets on the routing metals
proc touch {a b} {
    lassign $a - - ax1 ay1 ax2 ay2
    lassign $b - - bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# two pieces of one net are fine when a third piece joins them
proc bridged {list i j} {
    set net [lindex $list $i 1]
    foreach shape $list {
        if {[lindex $shape 1] eq $net && [touch $shape [lindex $list $i]] && [touch $shape [lindex $list $j]]} {
            if {$shape ne [lindex $list $i] && $shape ne [lindex $list $j]} {return 1}
        }
    }
    return 0
}

set spacing {m2 0.14 m3 0.3 m4 0.3}
set clashes 0
foreach layer {m2 m3 m4} {
    set list {}
    foreach shape $shapes {if {[lindex $shape 0] eq $layer} {lappend list $shape}}
    set space [dict get $spacing $layer]
    set n [llength $list]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $list $i] - net_a ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $list $j] - net_b bx1 by1 bx2 by2
            if {$ax1 - $bx2 >= $space || $bx1 - $ax2 >= $space} continue
            if {$ay1 - $by2 >= $space || $by1 - $ay2 >= $space} continue
            if {$net_a eq $net_b && ([touch [lindex $list $i] [lindex $list $j]] || [bridged $list $i $j])} continue
            puts stderr "clash on $layer: $net_a ($ax1 $ay1 $ax2 $ay2) and $net_b ($bx1 $by1 $bx2 $by2)"
            incr clashes
        }
    }
}
if {$clashes > 0} {fail "$clashes clashes between nets"}

# ports
foreach net $ports {
    if {![dict exists $label_at $net]} {fail "port $net is not drawn"}
    lassign [dict get $label_at $net] layer x y
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
    port make
}

select top cell
puts "rcref_integrator: [format %.2f [magic::i2u [box width]]] um wide, [format %.2f [magic::i2u [box height]]] um high"
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
