# Fully differential op-amp layout

# Device sizes
# MOS: model, total W, L, fingers. Resistors: W, total L, segments of a snake. MIM: W = L.
set sizes {
    MB1    nfet_01v8      2    2    1
    MB2    nfet_01v8      8    2    4
    MB3    pfet_01v8_lvt  2    2    1
    MB4    pfet_01v8_lvt  2    2    1
    MS1    pfet_01v8      0.42 10   1
    MS2    nfet_01v8      2    0.5  1
    MS3    nfet_01v8      1    0.5  1
    MBP1   pfet_01v8_lvt  2    2    1
    MBP2   pfet_01v8_lvt  2    2    1
    MBP3   pfet_01v8_lvt  2    2    1
    MBP4   pfet_01v8_lvt  2    2    1
    MBP5   pfet_01v8_lvt  2    2    1
    MDT    nfet_01v8      5.6  2    1
    MD1    nfet_01v8      2    2    1
    MDC    nfet_01v8      0.42 2.5  1
    MDR    nfet_01v8      2    0.3  1
    MD5    nfet_01v8      2.3  1    1
    MD2    pfet_01v8      1    1    1
    MD3    pfet_01v8      4    0.5  1
    MD4    pfet_01v8_lvt  0.5  1    1
    MBN1   nfet_01v8      2    2    1
    MBN2   nfet_01v8      2    2    1
    MBN3   nfet_01v8      2    2    1
    MBN4   nfet_01v8      2    2    1
    M1     nfet_01v8_lvt  64   0.5  8
    M2     nfet_01v8_lvt  64   0.5  8
    MT     nfet_01v8      110  2    11
    MP3    pfet_01v8      5    1    1
    MP4    pfet_01v8      5    1    1
    MP3C   pfet_01v8      10   1    2
    MP4C   pfet_01v8      10   1    2
    MP5    pfet_01v8_lvt  10   0.5  2
    MP6    pfet_01v8_lvt  10   0.5  2
    MN7    nfet_01v8      8    0.5  2
    MN8    nfet_01v8      8    0.5  2
    MN9    nfet_01v8      4    2    2
    MN10   nfet_01v8      4    2    2
    MN12   nfet_01v8      48   0.3  6
    MN13   nfet_01v8      48   0.3  6
    MT2    nfet_01v8      100  1    10
    MP14   pfet_01v8      52   0.5  13
    MP15   pfet_01v8      52   0.5  13
    MP14C  pfet_01v8      40   0.5  5
    MP15C  pfet_01v8      40   0.5  5
    MXP    nfet_01v8_lvt  12   0.15 1
    MXN    nfet_01v8_lvt  12   0.15 1
    MXPP   pfet_01v8      12   0.15 1
    MXNP   pfet_01v8      12   0.15 1
    MBB    pfet_01v8      20   1    2
    MBSP   pfet_01v8      40   1    4
    MBSN   pfet_01v8      40   1    4
    MFP    pfet_01v8_lvt  20   0.5  2
    MFN    pfet_01v8_lvt  20   0.5  2
    MK1P   pfet_01v8      4    0.15 1
    MK1N   nfet_01v8      2    0.15 1
    MK2P   pfet_01v8      1    0.15 1
    MK2N   nfet_01v8      0.5  0.15 1
    RB     res            1    55   4
    RREP   res            0.5  97   6
    RV1    res            0.5  20   2
    RV2    res            0.5  20   2
    RV3    res            0.5  20   2
    RV4    res            0.5  20   2
    RV5    res            0.5  20   2
    RV6    res            0.5  20   2
    RV7    res            0.5  20   2
    RV8    res            0.5  20   2
    RZP    res            1    1.5  1
    RZN    res            1    1.5  1
    RF1    res            1    2    1
    RF2    res            1    2    1
    CVCM   mim            31   31   1
    CVCML  mim            31   31   1
    CCP    mim            31   31   1
    CCN    mim            31   31   1
    CXP    mim            55   55   1
    CXN    mim            55   55   1
    CDR    mim            22   22   1
    CD1    mim            22   22   1
    CD2    mim            22   22   1
    CS1P   mim            7    7    1
    CS1N   mim            7    7    1
    CQ1P   mim            7    7    1
    CQ1N   mim            7    7    1
    CS2P   mim            7    7    1
    CS2N   mim            7    7    1
    CQ2P   mim            7    7    1
    CQ2N   mim            7    7    1
}

# Every CMFB switch is one minimum finger
foreach side {P N} {
    foreach stage {1 2} {
        foreach name {SA?BN SA?TN SB?BN SB?TN} {
            lappend sizes [string map [list ? $stage$side] $name] nfet_01v8 0.5 0.15 1
        }
        foreach name {SA?BP SA?TP SB?BP SB?TP} {
            lappend sizes [string map [list ? $stage$side] $name] pfet_01v8 1 0.15 1
        }
    }
}

# Connections, as in the schematic
# MOS: drain gate source (the bulk is VSS or VDD, or the source for MFP and MFN).
# Resistors: both ends. MIM: top plate, bottom plate.
set connections {
    MB1 {BN BN VSS}       MB2 {BP BN BR}        MB3 {BN BP VDD}       MB4 {BP BP VDD}
    MS1 {SU VSS VDD}      MS2 {SU BN VSS}       MS3 {BP SU BN}
    MBP1 {VBNT BP VDD}    MBP2 {VBN1 BP VDD}    MBP3 {VCN BP VDD}     MBP4 {VREF1 BP VDD}
    MBP5 {VBN2 BP VDD}    MDT {VBNT VBNT VSS}   MD1 {VBN1 VBN1 VSS}   MDC {VCN VCN VSS}
    MDR {VREF1 VREF1 T2R} MD5 {VBN2 VBN2 VSS}   MD2 {VBP1 VBP1 VDD}   MD3 {VBP2 VBP2 VDD}
    MD4 {VCP VCP VDD}     MBN1 {VBP1 BN VSS}    MBN2 {VBP2 BN VSS}    MBN3 {VCP BN VSS}
    MBN4 {VBB BN VSS}
    MT {TAIL VBNT VSS}
    MP3 {FP VBP1 VDD}     MP4 {FN VBP1 VDD}     MP3C {FP CMC1G VDD}   MP4C {FN CMC1G VDD}
    MP5 {V1P VCP FP}      MP6 {V1N VCP FN}      MN7 {V1P VCN SP}      MN8 {V1N VCN SN}
    MN9 {SP VBN1 VSS}     MN10 {SN VBN1 VSS}
    MN12 {OUTP V1P T2}    MN13 {OUTN V1N T2}    MT2 {T2 VBN2 VSS}
    MP14 {OUTP VBP2 VDD}  MP15 {OUTN VBP2 VDD}  MP14C {OUTP CMC2G VDD} MP15C {OUTN CMC2G VDD}
    MXP {OUTP CMCLK CXP}  MXN {OUTN CMCLK CXN}  MXPP {OUTP CMCLK_B CXP} MXNP {OUTN CMCLK_B CXN}
    MBB {VBB VBB VDD}     MBSP {BUFP VBB VDD}   MBSN {BUFN VBB VDD}
    MFP {VSS OUTP BUFP}   MFN {VSS OUTN BUFN}
    MK1P {CK1B CMCLK VDD} MK1N {CK1B CMCLK VSS} MK2P {CK2B CMCLK_B VDD} MK2N {CK2B CMCLK_B VSS}
    RB {VSS BR}           RREP {VSS T2R}
    RV1 {VDT1 VDD}        RV2 {VDT2 VDT1}       RV3 {VDT3 VDT2}       RV4 {VCM VDT3}
    RV5 {VDB1 VCM}        RV6 {VCML VDB1}       RV7 {VDB3 VCML}       RV8 {VSS VDB3}
    RZP {ZP V1P}          RZN {ZN V1N}          RF1 {CMC1G CMC1S}     RF2 {CMC2G CMC2S}
    CVCM {VCM VSS}        CVCML {VCML VSS}      CCP {ZP OUTP}         CCN {ZN OUTN}
    CXP {ZP CXP}          CXN {ZN CXN}
    CDR {VREF1 VSS}       CD1 {VBP1 VDD}        CD2 {VBP2 VDD}
    CS1P {CMC1S V1P}      CS1N {CMC1S V1N}      CQ1P {Q1PT Q1PB}      CQ1N {Q1NT Q1NB}
    CS2P {CMC2S OUTP}     CS2N {CMC2S OUTN}     CQ2P {Q2PT Q2PB}      CQ2N {Q2NT Q2NB}
}
foreach side {P N} {
    foreach stage {1 2} {
        set q Q$stage$side
        if {$stage == 1} {
            set low VREF1; set high VBP1; set sense V1$side; set control CMC1S
        } else {
            set low VCM; set high VBP2; set sense OUT$side; set control CMC2S
        }
        lappend connections \
            SA$stage${side}BN [list ${q}B CMCLK $low] SA$stage${side}BP [list ${q}B CK1B $low] \
            SA$stage${side}TN [list ${q}T CMCLK $high] SA$stage${side}TP [list ${q}T CK1B $high] \
            SB$stage${side}BN [list ${q}B CMCLK_B $sense] SB$stage${side}BP [list ${q}B CK2B $sense] \
            SB$stage${side}TN [list ${q}T CMCLK_B $control] SB$stage${side}TP [list ${q}T CK2B $control]
    }
}

# Floor plan, from the bottom
# The divider resistors separate the bias core's RB from the CMFB replica's RREP, whose node
# the CMFB switches kick at every CMCLK edge. Every device on BN sits in the bias rows, so BN
# needs no trunk past the clocked rows.
# Each row faces a routing channel: "up" rows lie below their channel, "down" rows above it.
# A row lists its centre devices from left to right, then its P and N twins from the centre
# outward. A twin on the N side is the mirror image of its P twin in pins and wiring.
set rows {
    {spare     up   {} {}}
    {resistors down {RB RV1 RV2 RV3 RV4 RV5 RV6 RV7 RV8 RREP} {}}
    {bias_n    up   {MS2 MS3 MB1 MB2 MDT MD1 MDC MDR MD5 MBN1 MBN2 MBN3 MBN4} {}}
    {bias_p    down {MS1 MB3 MB4 MBP1 MBP2 MBP3 MBP4 MBP5 MD2 MD3 MD4} {}}
    {first_n   up   {PAIR} {{MN7 MN8} {MN9 MN10}}}
    {first_p   down {MT} {{MP5 MP6} {MP3 MP4} {MP3C MP4C}}}
    {second_n  up   {MT2} {{MN12 MN13} {MXP MXN} {RZP RZN} {MFP MFN}}}
    {second_p  down {MBB} {{MP14 MP15} {MP14C MP15C} {MXPP MXNP} {MBSP MBSN}}}
    {cmfb_n    up   {MK1N MK2N} {{SA1PBN SA1NBN} {SA1PTN SA1NTN} {SB1PBN SB1NBN} {SB1PTN SB1NTN} {SA2PBN SA2NBN} {SA2PTN SA2NTN} {SB2PBN SB2NBN} {SB2PTN SB2NTN}}}
    {cmfb_p    down {MK1P MK2P} {{SA1PBP SA1NBP} {SA1PTP SA1NTP} {SB1PBP SB1NBP} {SB1PTP SB1NTP} {SA2PBP SA2NBP} {SA2PTP SA2NTP} {SB2PBP SB2NBP} {SB2PTP SB2NTP}}}
    {caps_cmfb up   {RF1 RF2} {{CS1P CS1N} {CQ1P CQ1N} {CS2P CS2N} {CQ2P CQ2N}}}
    {caps_mil  down {CVCM CDR} {{CCP CCN}}}
    {caps_hold up   {CVCML CD1 CD2} {{CXP CXN}}}
    {top       down {} {}}
}

# Nets of the two halves
set twin_nets {FP FN V1P V1N SP SN OUTP OUTN ZP ZN CXP CXN BUFP BUFN INP INN
    Q1PT Q1NT Q1PB Q1NB Q2PT Q2NT Q2PB Q2NB}
set ports {INP INN OUTP OUTN BUFP BUFN VCM VCML CMCLK CMCLK_B VDD VSS}
set probes {V1P V1N VREF1 VBP1 VBP2 CMC1S CMC1G CMC2S CMC2G BR BP BN}

# Wiring pitches
set pin_pitch 0.8
set track_pitch 0.8
set gap_same 0.6
set gap_change 3.0

# Start from an empty folder of Magic files, so no stale cell is reloaded
# The old GDS goes too, so a failed run leaves no GDS behind.
set root [pwd]
set work [file join $root build layout ota]
file delete -force $work [file join $root build layout ota.gds]
file mkdir $work
cd $work
puts "ota: drawing in $work"
units microns
snap internal

foreach {name model width length count} $sizes {
    set device_size($name) [list $model $width $length $count]
}
foreach {name nets} $connections {
    set terminals($name) $nets
}
array set twin_of {}
foreach {p n} $twin_nets {
    set twin_of($p) $n
    set twin_of($n) $p
    set half_of($p) -1
    set half_of($n) 1
}
proc net_side {name} {
    global half_of
    if {[info exists half_of($name)]} {return $half_of($name)}
    return 0
}

# Geometry procedures
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}
proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box $xa $ya $xb $yb
    paint $layer
}
# Vias are centred on the 5 nm grid, so both enclosures round alike
proc via1 {x y} {
    set x [grid $x]; set y [grid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc via2 {x y} {
    set x [grid $x]; set y [grid $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
proc via3 {x y} {
    set x [grid $x]; set y [grid $y]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
}
proc vline {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}
proc hline {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# Draw a tap strip with its contacts under a metal 1 rail 0.5 um high
proc tap_rail {type x1 x2 y} {
    if {$type eq "p"} {
        set diffusion nsubdiff; set contact nsubdiffcont
    } else {
        set diffusion psubdiff; set contact psubdiffcont
    }
    rect $diffusion [expr {$x1 + 0.2}] [expr {$y - 0.205}] [expr {$x2 - 0.2}] [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.24}] [expr {$y - 0.165}] [expr {$x2 - 0.24}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Measure a generated device in a scratch cell
# Each kit device is drawn once at the origin and its diffusion contacts, poly contacts and
# tap contacts are read back, so the wiring follows the generator's own geometry.
proc selected_bbox {layers} {
    select clear
    select area $layers
    set found [select bbox]
    select clear
    return $found
}
proc measure {name call} {
    load ota_scratch -silent
    box 0 0 0 0
    magic::gencell {*}[lreplace $call 1 1 probe_$name]
    select cell probe_$name
    set outline [box values]
    edit
    box values {*}$outline
    set result [dict create outline $outline]
    foreach {key layers} {ndc ndiffc pdc pdiffc poly polycont ptap psubdiffcont ntap nsubdiffcont head xpolycontact} {
        box values {*}$outline
        set found [selected_bbox $layers]
        if {[llength $found] == 4 && [lindex $found 2] > [lindex $found 0]} {
            dict set result $key $found
        }
    }
    # Heads of a resistor, one half of the outline at a time
    lassign $outline x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    foreach {key area} [list head_left [list $x1 $y1 $xm $y2] head_right [list $xm $y1 $x2 $y2] \
        head_low [list $x1 $y1 $x2 $ym] head_high [list $x1 $ym $x2 $y2]] {
        box values {*}$area
        set found [selected_bbox xpolycontact]
        if {[llength $found] == 4 && [lindex $found 2] > [lindex $found 0]} {
            dict set result $key $found
        }
    }
    load ota_scratch -silent
    select cell probe_$name
    delete
    return $result
}

# Generator call of a device, with its pads on the channel side
proc generator_call {name direction} {
    global device_size
    lassign $device_size($name) model width length count
    if {$model eq "res"} {
        # Magic extracts a snake about 4.2 um (W 0.5) or 5.7 um (W 1) shorter than its segments
        set shortfall [expr {$count == 1 ? 0.0 : ($width < 0.75 ? 4.2 : 5.7)}]
        set segment [expr {($length + $shortfall) / $count}]
        set segment [expr {round($segment * 100.0) / 100.0}]
        return [list sky130::sky130_fd_pr__res_high_po_0p35 $name w $width l $segment nx $count \
            snake [expr {$count > 1}] guard 0 wmax 2]
    }
    if {$model eq "mim"} {
        return [list sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l $length wmax 60 lmax 60]
    }
    set top [expr {$direction eq "up"}]
    set guard [expr {$name in {MFP MFN}}]
    return [list sky130::sky130_fd_pr__$model $name w [expr {$width / double($count)}] l $length \
        nf $count guard $guard topc $top botc [expr {1 - $top}]]
}

# Describe one device in its row frame
# x is measured from the left edge of the outline, u from the row's front line toward the
# channel. Pins are {net x u kind}, where kind tells the layer that the stub starts from.
proc describe {name direction mirror} {
    global device_size terminals
    lassign $device_size($name) model width length count
    set call [generator_call $name $direction]
    set shape [measure $name $call]
    lassign [dict get $shape outline] ox1 oy1 ox2 oy2
    set outline_width [expr {$ox2 - $ox1}]
    set d [dict create name $name call $call mirror $mirror left $ox1 right $ox2 \
        height [expr {$oy2 - $oy1}] direction $direction]
    set dir [expr {$direction eq "up" ? 1 : -1}]

    if {$model eq "mim"} {
        # The plate's front edge lies on the front line
        dict set d kind mim
        dict set d rail none
        dict set d anchor [expr {$dir > 0 ? $oy2 : $oy1}]
        dict set d depth [expr {$oy2 - $oy1}]
        dict set d reach 1.2
        # Both plates leave on metal 4 tongues: the top plate from its contact field, the bottom
        # plate from the generator's contact strip at the right edge (left on a mirrored twin).
        # The vias to metal 3 sit 1.6 um out, clear of the plate (capm.11, capm.2b).
        lassign $terminals($name) top bottom
        set top_x [expr {$ox1 + 0.4 * $outline_width}]
        set bottom_x [expr {$ox2 - 0.26}]
        if {$mirror} {
            set top_x [expr {$ox1 + $ox2 - $top_x}]
            set bottom_x [expr {$ox1 + $ox2 - $bottom_x}]
        }
        dict set d pins [list [list $top $top_x 1.6 m4top] [list $bottom $bottom_x 1.6 m4bottom]]
        return $d
    }

    if {$model eq "res"} {
        # The heads face the channel and the outline ends 0.4 um past the front line
        dict set d kind res
        dict set d count $count
        dict set d rail n
        dict set d anchor [expr {$dir > 0 ? $oy2 - 0.4 : $oy1 + 0.4}]
        dict set d depth [expr {$oy2 - $oy1 - 0.4 + 1.0}]
        dict set d reach 0.6
        lassign $terminals($name) first second
        set front_edge [expr {$dir > 0 ? $oy2 - 0.4 : $oy1 + 0.4}]
        set heads {}
        if {$count % 2 == 0} {
            # Snake with both heads at the front, one at each side
            foreach key {head_left head_right} {
                lassign [dict get $shape $key] hx1 hy1 hx2 hy2
                lappend heads [list $hx1 $hy1 $hx2 $hy2]
            }
            if {$mirror} {lassign [list $first $second] second first}
            set pins {}
            foreach head $heads terminal [list $first $second] {
                lassign $head hx1 hy1 hx2 hy2
                set u [expr {$dir * (($hy1 + $hy2) / 2.0 - $front_edge)}]
                lappend pins [list $terminal [expr {($hx1 + $hx2) / 2.0}] $u m1]
            }
            dict set d pins $pins
        } else {
            # Straight body: the back head is brought out beside the body on metal 2
            set front_key [expr {$dir > 0 ? "head_high" : "head_low"}]
            set back_key [expr {$dir > 0 ? "head_low" : "head_high"}]
            lassign [dict get $shape $front_key] hx1 hy1 hx2 hy2
            set x [expr {($hx1 + $hx2) / 2.0}]
            set u_front [expr {$dir * (($hy1 + $hy2) / 2.0 - $front_edge)}]
            lappend heads [list $hx1 $hy1 $hx2 $hy2]
            lassign [dict get $shape $back_key] hx1 hy1 hx2 hy2
            set u_back [expr {$dir * (($hy1 + $hy2) / 2.0 - $front_edge)}]
            lappend heads [list $hx1 $hy1 $hx2 $hy2]
            set jog [expr {$mirror ? 0.8 : -0.8}]
            dict set d pins [list [list $first $x $u_front m1] \
                [list $second [expr {$x + $jog}] $u_back jog $x]]
        }
        dict set d heads $heads
        return $d
    }

    # MOS
    set type [string index $model 0]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    lassign [dict get $shape $contact] cx1 cy1 cx2 cy2
    lassign [dict get $shape poly] px1 py1 px2 py2
    set guard [expr {$name in {MFP MFN}}]
    set w [expr {$width / double($count)}]
    set pitch [expr {($cx2 - $cx1 - 0.17) / double($count)}]
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend strips [expr {$cx1 + 0.085 + $k * $pitch}]
    }
    if {$dir > 0} {
        set front [expr {$cy2 + 0.06}]
        set pad_u [expr {($py1 + $py2) / 2.0 - $front}]
        set behind [expr {$front - $w - $oy1}]
    } else {
        set front [expr {$cy1 - 0.06}]
        set pad_u [expr {$front - ($py1 + $py2) / 2.0}]
        set behind [expr {$oy2 - ($front + $w)}]
    }
    set anchor $front
    dict set d kind mos
    dict set d type $type
    dict set d w $w
    dict set d count $count
    dict set d strips $strips
    dict set d pitch $pitch
    dict set d anchor $anchor
    dict set d pad_u $pad_u
    dict set d reach [expr {$pad_u + 0.35}]
    dict set d guard $guard
    if {$guard} {
        set tap [expr {$type eq "n" ? "ptap" : "ntap"}]
        lassign [dict get $shape $tap] tx1 ty1 tx2 ty2
        dict set d rail none
        dict set d ring_u [expr {$dir > 0 ? $ty2 - 0.085 - $front : $front - $ty1 - 0.085}]
        dict set d depth [expr {$w + $behind + 0.3}]
        dict set d bar_u [list [expr {-0.6}] [expr {-$w + 0.6}]]
    } else {
        dict set d rail $type
        dict set d depth [expr {$w + 1.6}]
        dict set d bar_u [list [expr {-$w - 0.4}] [expr {-$w - 1.0}]]
    }

    # Strip parity of drain and source
    # With an even count the sources take the outer strips. A mirrored twin of an odd count
    # swaps them, so its wiring is the mirror image of the P twin's.
    lassign $terminals($name) drain gate source
    if {$count % 2 == 0} {
        set parity [dict create D 1 S 0]
    } else {
        set parity [dict create D 0 S 1]
        if {$mirror} {set parity [dict create D 1 S 0]}
    }
    dict set d parity $parity
    set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
    set railed {}
    foreach role {D S} terminal [list $drain $source] {
        if {!$guard && $terminal eq $supply} {lappend railed $role}
    }
    dict set d railed $railed

    # Pins in the order drain, gate, source from the left (mirrored twins from the right)
    set roles {}
    foreach role {D G S} {
        if {$role ni $railed} {lappend roles $role}
    }
    if {$guard} {lappend roles R}
    set n [llength $roles]
    set span_left [lindex $strips 0]
    set span_right [lindex $strips end]
    if {$count == 1} {
        set positions {}
        foreach role $roles {
            switch $role {
                D {lappend positions [expr {[lindex $strips 0] - 0.55}]}
                G {lappend positions [expr {($span_left + $span_right) / 2.0}]}
                S {lappend positions [expr {[lindex $strips 1] + 0.55}]}
                R {lappend positions [expr {[lindex $strips 1] + 1.35}]}
            }
        }
    } else {
        set step [expr {max($::pin_pitch, min(2.0, ($span_right - $span_left) / double($n)))}]
        set centre [expr {($span_left + $span_right) / 2.0}]
        set positions {}
        for {set i 0} {$i < $n} {incr i} {
            lappend positions [expr {$centre + ($i - ($n - 1) / 2.0) * $step}]
        }
    }
    set pins {}
    foreach role $roles x $positions {
        if {$mirror} {set x [expr {$ox1 + $ox2 - $x}]}
        switch $role {
            D {lappend pins [list $drain $x [lindex [dict get $d bar_u] 0] m2 D]}
            S {lappend pins [list $source $x [lindex [dict get $d bar_u] 1] m2 S]}
            G {lappend pins [list $gate $x $pad_u m1gate G]}
            R {lappend pins [list $source $x [dict get $d ring_u] ring R]}
        }
    }
    dict set d pins $pins
    return $d
}

# Describe the input pair
# M1 and M2 share one diffusion of 18 fingers of 8 um. The end fingers are dummies on TAIL.
# The 8 drain strips run A B B A A B B A, so both centroids sit in the middle.
set pair_w 8.0
set pair_pattern {A B B A A B B A}
set pair_fingers [expr {2 * [llength $pair_pattern] + 2}]
proc describe_pair {} {
    global device_size pair_w pair_fingers
    set nf $pair_fingers
    set call [list sky130::sky130_fd_pr__nfet_01v8_lvt PAIR w $pair_w l 0.5 nf $nf guard 0 topc 1 botc 1]
    set shape [measure PAIR $call]
    lassign [dict get $shape outline] ox1 oy1 ox2 oy2
    lassign [dict get $shape ndc] cx1 cy1 cx2 cy2
    lassign [dict get $shape poly] px1 py1 px2 py2
    set w $pair_w
    set pitch [expr {($cx2 - $cx1 - 0.17) / double($nf)}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx1 + 0.085 + $k * $pitch}]
    }
    set front [expr {$cy2 + 0.06}]
    set pad_u [expr {$py2 - 0.085 - $front}]
    set centre [expr {($ox1 + $ox2) / 2.0}]
    set d [dict create name PAIR call $call mirror 0 left $ox1 right $ox2 height [expr {$oy2 - $oy1}] \
        direction up kind pair rail n strips $strips pitch $pitch w $w pad_u $pad_u \
        anchor $front depth [expr {$w + 1.75}] reach 2.1]
    set offset [expr {4 * $pitch}]
    dict set d pins [list \
        [list TAIL $centre [expr {-$w / 2.0}] m2] \
        [list FP [expr {$centre - $offset}] [expr {-$w + 0.8}] m2] \
        [list FN [expr {$centre + $offset}] -0.8 m2]]
    return $d
}

# Describe every row
puts "ota: measuring devices"
set descriptions {}
set row_index 0
foreach row $rows {
    lassign $row row_name direction centre twins
    set items {}
    foreach name $centre {
        if {$name eq "PAIR"} {
            lappend items [list centre [describe_pair]]
        } else {
            lappend items [list centre [describe $name $direction 0]]
        }
    }
    foreach pair $twins {
        lassign $pair p n
        lappend items [list twin [describe $p $direction 0] [describe $n $direction 1]]
    }
    lappend descriptions [list $row_name $direction $items]
    incr row_index
}

# Footprint of a device: its outline and its pins with half a pitch around them
proc footprint {d} {
    set left [dict get $d left]
    set right [dict get $d right]
    # One-finger MOS take a footprint fixed to their strips, so NMOS and PMOS columns align
    if {[dict get $d kind] eq "mos" && [dict get $d count] == 1 && ![dict get $d guard]} {
        set strips [dict get $d strips]
        set left [expr {[lindex $strips 0] - 1.0}]
        set right [expr {max([lindex $strips 1] + 1.0, [lindex $strips 0] + [dict get $d pitch] / 2.0 + 0.45)}]
        return [list $left $right]
    }
    foreach pin [dict get $d pins] {
        set x [lindex $pin 1]
        set left [expr {min($left, $x - 0.45)}]
        set right [expr {max($right, $x + 0.45)}]
    }
    return [list $left $right]
}

# Place devices along x
# Centre devices are packed about x = 0, twins outward from them in mirrored positions.
proc gap_between {a b} {
    if {[dict get $a kind] eq "mim" && [dict get $b kind] eq "mim"} {return 2.0}
    if {[dict get $a rail] eq [dict get $b rail] && "pair" ni [list [dict get $a kind] [dict get $b kind]]} {
        return $::gap_same
    }
    return $::gap_change
}
set placed {}
foreach row $descriptions {
    lassign $row row_name direction items
    set centre {}
    set twins {}
    foreach item $items {
        if {[lindex $item 0] eq "centre"} {lappend centre [lindex $item 1]} else {lappend twins [lrange $item 1 2]}
    }
    set total 0.0
    set previous {}
    foreach d $centre {
        lassign [footprint $d] fl fr
        if {$previous ne {}} {set total [expr {$total + [gap_between $previous $d]}]}
        set total [expr {$total + $fr - $fl}]
        set previous $d
    }
    set cursor [expr {-$total / 2.0}]
    set devices {}
    set previous {}
    foreach d $centre {
        lassign [footprint $d] fl fr
        if {$previous ne {}} {set cursor [expr {$cursor + [gap_between $previous $d]}]}
        dict set d x [expr {$cursor - $fl}]
        set cursor [expr {$cursor + $fr - $fl}]
        lappend devices $d
        set previous $d
    }

    # The gap to the centre is the wider of the two sides, so the twins stay mirrored
    set reach [expr {$total / 2.0}]
    set inner_left {}
    set inner_right {}
    if {[llength $centre] > 0} {
        set inner_left [lindex $centre 0]
        set inner_right [lindex $centre end]
    }
    foreach pair $twins {
        lassign $pair p n
        lassign [footprint $p] fl fr
        if {$inner_left eq {}} {
            set gap [expr {$::gap_same / 2.0}]
        } else {
            set gap [expr {max([gap_between $inner_left $p], [gap_between $inner_right $n])}]
        }
        set reach [expr {$reach + $gap}]
        dict set p x [expr {-$reach - $fr}]
        lassign [footprint $n] nfl nfr
        dict set n x [expr {$reach - $nfl}]
        set reach [expr {$reach + $fr - $fl}]
        lappend devices $p $n
        set inner_left $p
        set inner_right $n
    }
    lappend placed [list $row_name $direction $devices]
}

# Rail segments: runs of devices with the same tap type, sorted along x
proc rail_segments {devices} {
    set spans {}
    foreach d $devices {
        lassign [footprint $d] fl fr
        set x [dict get $d x]
        lappend spans [list [expr {$x + $fl}] [expr {$x + $fr}] [dict get $d rail]]
    }
    set spans [lsort -real -index 0 $spans]
    set segments {}
    set current {}
    foreach span $spans {
        lassign $span a b type
        if {$current ne {} && [lindex $current 2] eq $type} {
            lset current 1 $b
        } else {
            if {$current ne {}} {lappend segments $current}
            set current $span
        }
    }
    if {$current ne {}} {lappend segments $current}
    set result {}
    foreach segment $segments {
        lassign $segment a b type
        if {$type eq "none"} continue
        lappend result [list [expr {$a - 0.9}] [expr {$b + 0.9}] $type]
    }
    return $result
}

# Collect the pins of each row in absolute x
# The rail of a row sits behind its deepest device. Its segments take a pin at each end.
set row_data {}
foreach row $placed {
    lassign $row row_name direction devices
    set depth 0.0
    set reach 0.0
    foreach d $devices {
        set depth [expr {max($depth, [dict get $d depth])}]
        set reach [expr {max($reach, [dict get $d reach])}]
    }
    set pins {}
    foreach d $devices {
        foreach pin [dict get $d pins] {
            lassign $pin name x u kind
            lappend pins [list $name [expr {[dict get $d x] + $x}] $u]
        }
    }
    set segments [rail_segments $devices]
    set has_rail 0
    foreach segment $segments {
        lassign $segment a b type
        set supply [expr {$type eq "p" ? "VDD" : "VSS"}]
        lappend pins [list $supply [expr {$a + 0.5}] [expr {-$depth}]]
        lappend pins [list $supply [expr {$b - 0.5}] [expr {-$depth}]]
        set has_rail 1
    }
    foreach d $devices {
        if {[dict get $d kind] eq "pair"} {
            lassign [footprint $d] fl fr
            set x [dict get $d x]
            lappend pins [list VSS [expr {$x + $fl - 0.5}] 1.75] [list VSS [expr {$x + $fr + 0.5}] 1.75]
        }
    }
    set back [expr {$has_rail ? $depth + 0.6 : $depth}]
    lappend row_data [dict create name $row_name direction $direction devices $devices \
        depth $depth back $back reach $reach pins $pins segments $segments]
}

# Channels between an up row and the down row above it
# Nets used only by the lower row take the lowest tracks and nets used only by the upper row
# the highest, so stubs of the two rows cross only on shared nets.
proc track_key {name} {
    global twin_of
    if {[net_side $name] > 0} {return $twin_of($name)}
    return $name
}
set channel_count [expr {[llength $row_data] / 2}]
array set net_channels {}
for {set c 0} {$c < $channel_count} {incr c} {
    foreach r [list [expr {2 * $c}] [expr {2 * $c + 1}]] {
        foreach pin [dict get [lindex $row_data $r] pins] {
            set key [track_key [lindex $pin 0]]
            if {![info exists net_channels($key)] || $c ni $net_channels($key)} {
                lappend net_channels($key) $c
            }
        }
    }
}
set channels {}
for {set c 0} {$c < $channel_count} {incr c} {
    set lower [lindex $row_data [expr {2 * $c}]]
    set upper [lindex $row_data [expr {2 * $c + 1}]]
    array unset use
    foreach pin [dict get $lower pins] {set use([track_key [lindex $pin 0]],low) 1}
    foreach pin [dict get $upper pins] {set use([track_key [lindex $pin 0]],high) 1}
    set low_only {}; set shared {}; set high_only {}
    set keys {}
    foreach pin [concat [dict get $lower pins] [dict get $upper pins]] {
        set key [track_key [lindex $pin 0]]
        if {$key ni $keys} {lappend keys $key}
    }
    foreach key [lsort $keys] {
        set low [info exists use($key,low)]
        set high [info exists use($key,high)]
        if {$low && $high} {lappend shared $key} elseif {$low} {lappend low_only $key} else {lappend high_only $key}
    }
    # Order the shared tracks so that a lower row's stub never passes an upper row's stub
    # A stub from below must end under any stub from above that it meets in x.
    array unset below
    foreach a $shared {set below($a) {}}
    foreach pa [dict get $lower pins] {
        set ka [track_key [lindex $pa 0]]
        if {$ka ni $shared} continue
        foreach pb [dict get $upper pins] {
            set kb [track_key [lindex $pb 0]]
            if {$kb eq $ka || $kb ni $shared} continue
            if {abs([lindex $pa 1] - [lindex $pb 1]) < 0.7 && $kb ni $below($ka)} {
                lappend below($ka) $kb
            }
        }
    }
    set sorted {}
    set left $shared
    while {[llength $left] > 0} {
        set free {}
        foreach a $left {
            set blocked 0
            foreach b $left {
                if {$a in $below($b)} {set blocked 1; break}
            }
            if {!$blocked} {lappend free $a}
        }
        if {[llength $free] == 0} {
            puts "ota: warning: shared tracks of channel $c form a cycle: $left"
            foreach a $left {puts "ota:   $a below $below($a)"}
            set free [list [lindex $left 0]]
        }
        set next [lindex [lsort $free] 0]
        lappend sorted $next
        set left [lsearch -all -inline -not -exact $left $next]
    }
    set order [concat $low_only $sorted $high_only]
    lappend channels [dict create order $order]
    puts "ota: channel $c holds [llength $order] tracks"
}

# Rows meet back to back 1 um apart, or 2 um where MIM plates face each other (capm.2b)
proc row_gap {a b} {
    foreach row [list $a $b] {
        if {$row eq {}} continue
        foreach d [dict get $row devices] {
            if {[dict get $d kind] eq "mim"} {return 2.0}
        }
    }
    return 1.0
}

# Stack rows and channels from y = 0
set y 0.0
set row_front {}
set channel_tracks {}
for {set c 0} {$c < $channel_count} {incr c} {
    set lower [lindex $row_data [expr {2 * $c}]]
    set upper [lindex $row_data [expr {2 * $c + 1}]]
    set front_low [expr {$y + [dict get $lower back]}]
    set start [expr {$front_low + [dict get $lower reach] + 0.6}]
    set tracks {}
    set i 0
    set previous_clock 0
    foreach key [dict get [lindex $channels $c] order] {
        # Set clock tracks, and the replica node that the CMFB switches kick, 2.4 um apart from
        # the others, which keeps their coupling to bias and CMFB control tracks near 2 fF
        set clock [expr {$key in {CMCLK CMCLK_B CK1B CK2B T2R}}]
        if {$i > 0 && $clock != $previous_clock} {incr i 3}
        set previous_clock $clock
        dict set tracks $key [expr {$start + 0.4 + $i * $::track_pitch}]
        incr i
    }
    set end [expr {$start + 0.4 + ($i - 1) * $::track_pitch + 1.0}]
    if {$i == 0} {set end [expr {$start + 1.0}]}
    set front_high [expr {$end + [dict get $upper reach]}]
    lappend row_front $front_low $front_high
    lappend channel_tracks $tracks
    set y [expr {$front_high + [dict get $upper back] + [row_gap $upper [lindex $row_data [expr {2 * $c + 2}]]]}]
}
set cell_top [expr {$y - 1.0}]

# Margins for the vertical trunks
set x_low 0.0
set x_high 0.0
foreach row $row_data {
    foreach d [dict get $row devices] {
        lassign [footprint $d] fl fr
        set x_low [expr {min($x_low, [dict get $d x] + $fl)}]
        set x_high [expr {max($x_high, [dict get $d x] + $fr)}]
    }
    foreach segment [dict get $row segments] {
        set x_low [expr {min($x_low, [lindex $segment 0])}]
        set x_high [expr {max($x_high, [lindex $segment 1])}]
    }
}
set edge [expr {max(-$x_low, $x_high) + 1.8}]

# Trunks: each net that meets more than one channel
# P nets run on the left and N nets on the right at mirrored places, shared nets on both.
set trunk_keys {}
foreach key [lsort [array names net_channels]] {
    if {[llength $net_channels($key)] > 1} {lappend trunk_keys $key}
}
set twin_keys {}
set common_keys {}
foreach key $trunk_keys {
    if {[net_side $key] < 0} {lappend twin_keys $key} else {lappend common_keys $key}
}
# Keep the clock trunks outermost, 4 um from the rest, because a full-swing clock beside a
# bias or CMFB control trunk along the cell's height couples about 10 fF into it.
set clock_keys {}
set quiet_keys {}
foreach key $common_keys {
    if {$key in {CMCLK CMCLK_B CK1B CK2B T2R}} {lappend clock_keys $key} else {lappend quiet_keys $key}
}
set i 0
foreach key [concat $twin_keys $quiet_keys] {
    set trunk_x($key) [expr {$edge + $i * $::track_pitch}]
    incr i
}
set i [expr {$i + 5}]
foreach key $clock_keys {
    set trunk_x($key) [expr {$edge + $i * $::track_pitch}]
    incr i
}
set outer [expr {$edge + $i * $::track_pitch + 0.5}]
puts "ota: [llength $trunk_keys] trunks, cell [format %.1f [expr {2 * $outer}]] x [format %.1f $cell_top] um"

# Draw
load ota -silent
cellname delete ota_scratch

# Place a device so its front lies on the row's front line
proc place {d front direction} {
    set anchor [dict get $d anchor]
    set x [grid [dict get $d x]]
    set y [grid [expr {$front - $anchor}]]
    box $x $y $x $y
    magic::gencell {*}[dict get $d call]
}

# Absolute y of a row coordinate u
proc at {front direction u} {
    if {$direction eq "up"} {return [expr {$front + $u}]}
    return [expr {$front - $u}]
}

# Join a device's strips and pads, and lead each pin to its stub
proc wire_device {d front direction rail_u} {
    set x0 [dict get $d x]
    set kind [dict get $d kind]
    if {$kind eq "mim"} {
        if {[dict get $d mirror]} {
            select cell [dict get $d name]
            sideways
            select clear
        }
        foreach pin [dict get $d pins] {
            lassign $pin name x u type
            set xa [expr {$x0 + $x}]
            set start [expr {$type eq "m4top" ? -0.8 : -0.5}]
            rect metal4 [expr {$xa - 0.2}] [at $front $direction $start] [expr {$xa + 0.2}] [at $front $direction $u]
            via3 $xa [at $front $direction $u]
        }
        return
    }
    if {$kind eq "res"} {
        # The snake generator leaves its heads on local interconnect, so contact them to metal 1
        set y0 [expr {$front - [dict get $d anchor]}]
        if {[dict get $d count] == 1} {set heads {}} else {set heads [dict get $d heads]}
        foreach head $heads {
            lassign $head hx1 hy1 hx2 hy2
            rect metal1 [expr {$x0 + $hx1 + 0.03}] [expr {$y0 + $hy1 + 0.05}] [expr {$x0 + $hx2 - 0.03}] [expr {$y0 + $hy2 - 0.05}]
            rect viali [expr {$x0 + $hx1 + 0.08}] [expr {$y0 + $hy1 + 0.1}] [expr {$x0 + $hx2 - 0.08}] [expr {$y0 + $hy2 - 0.1}]
        }
        foreach pin [dict get $d pins] {
            lassign $pin name x u type head_x
            set xa [expr {$x0 + $x}]
            if {$type eq "jog"} {
                set xh [expr {$x0 + $head_x}]
                via1 $xh [at $front $direction $u]
                hline metal2 [expr {min($xa, $xh) - 0.13}] [expr {max($xa, $xh) + 0.13}] [at $front $direction $u] 0.32
            } else {
                via1 $xa [at $front $direction $u]
            }
        }
        return
    }
    if {$kind eq "pair"} {
        wire_pair $d $front $rail_u
        return
    }

    # MOS
    set strips [dict get $d strips]
    set w [dict get $d w]
    set parity [dict get $d parity]
    set railed [dict get $d railed]
    lassign [dict get $d bar_u] drain_u source_u
    set guard [dict get $d guard]
    set pad_u [dict get $d pad_u]
    foreach role {D S} bar_u [list $drain_u $source_u] {
        set strips_of_role {}
        for {set k [dict get $parity $role]} {$k < [llength $strips]} {incr k 2} {
            lappend strips_of_role [expr {$x0 + [lindex $strips $k]}]
        }
        if {$role in $railed} {
            # Run the source strips back to the rail
            foreach xs $strips_of_role {
                rect metal1 [expr {$xs - 0.115}] [at $front $direction [expr {-$w + 0.05}]] \
                    [expr {$xs + 0.115}] [at $front $direction $rail_u]
            }
            continue
        }
        set xs_all $strips_of_role
        foreach pin [dict get $d pins] {
            lassign $pin name x u type pin_role
            if {$pin_role eq $role} {lappend xs_all [expr {$x0 + $x}]}
        }
        set yb [at $front $direction $bar_u]
        foreach xs $strips_of_role {
            if {!$guard} {
                rect metal1 [expr {$xs - 0.115}] [at $front $direction [expr {-$w + 0.05}]] \
                    [expr {$xs + 0.115}] [at $front $direction [expr {$bar_u - 0.16}]]
            }
            via1 $xs $yb
        }
        hline metal2 [expr {[tcl::mathfunc::min {*}$xs_all] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs_all] + 0.13}] $yb 0.32
    }

    # Join the gate pads on metal 1 and reach the gate pin
    set pads {}
    for {set k 0} {$k < [llength $strips] - 1} {incr k} {
        lappend pads [expr {$x0 + ([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}]
    }
    set xs_all $pads
    foreach pin [dict get $d pins] {
        lassign $pin name x u type pin_role
        if {$pin_role eq "G"} {lappend xs_all [expr {$x0 + $x}]}
    }
    set yp [at $front $direction $pad_u]
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs_all] - 0.13}] [expr {$yp - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$xs_all] + 0.13}] [expr {$yp + 0.115}]
}

# Pin stacks: a via from the pin's own layer up to metal 3
proc pin_stack {x y kind direction} {
    switch $kind {
        m1gate {
            set dir [expr {$direction eq "up" ? 1 : -1}]
            set yv [expr {$y + 0.045 * $dir}]
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.115}] [expr {$x + 0.13}] [expr {$y + 0.115}]
            via1 $x $yv
            via2 $x $yv
            return $yv
        }
        ring {
            # The guard ring is drawn on local interconnect only
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            via1 $x $y
            via2 $x $y
            return $y
        }
        m1 - jog {
            if {$kind eq "m1"} {via1 $x $y}
            via2 $x $y
            return $y
        }
        m2 {
            via2 $x $y
            return $y
        }
        m4top - m4bottom {
            return $y
        }
    }
}

# Draw the input pair's own wiring
proc wire_pair {d front rail_u} {
    set x0 [dict get $d x]
    set strips [dict get $d strips]
    set w [dict get $d w]
    set pad_u [dict get $d pad_u]
    set pitch [dict get $d pitch]
    set pattern $::pair_pattern
    set nf $::pair_fingers
    set drains [llength $pattern]

    # Bars: FP near the INP side, TAIL in the middle, FN near the INN side
    set y_fp [expr {$front - $w + 0.8}]
    set y_tail [expr {$front - $w / 2.0}]
    set y_fn [expr {$front - 0.8}]
    set left [expr {$x0 + [lindex $strips 0] - 0.13}]
    set right [expr {$x0 + [lindex $strips end] + 0.13}]
    foreach yb [list $y_fp $y_tail $y_fn] {hline metal2 $left $right $yb 0.32}
    for {set k 1} {$k < $nf} {incr k 2} {via1 [expr {$x0 + [lindex $strips $k]}] $y_tail}
    for {set j 1} {$j <= $drains} {incr j} {
        set xs [expr {$x0 + [lindex $strips [expr {2 * $j}]]}]
        if {[lindex $pattern [expr {$j - 1}]] eq "A"} {via1 $xs $y_fp} else {via1 $xs $y_fn}
    }

    # Gate buses: INP under the pair to the bottom pads of M1, INN over it to the top pads of M2
    set y_top_pad [expr {$front + $pad_u}]
    set y_bottom_pad [expr {$front - $w - $pad_u}]
    set y_inn [expr {$y_top_pad + 0.65}]
    set y_inp [expr {$y_bottom_pad - 0.65}]
    set bus_left [expr {$x0 + [lindex $strips 1] + $pitch / 2.0 - 0.23}]
    set bus_right [expr {$x0 + [lindex $strips [expr {$nf - 1}]] - $pitch / 2.0 + 0.23}]
    hline metal1 $bus_left $bus_right $y_inp 0.26
    hline metal1 $bus_left $bus_right $y_inn 0.26
    for {set f 1} {$f <= $nf - 2} {incr f} {
        set j [expr {($f + 1) / 2}]
        set xp [expr {$x0 + [lindex $strips $f] + $pitch / 2.0}]
        if {[lindex $pattern [expr {$j - 1}]] eq "A"} {
            rect metal1 [expr {$xp - 0.23}] $y_inp [expr {$xp + 0.23}] $y_bottom_pad
        } else {
            rect metal1 [expr {$xp - 0.23}] $y_top_pad [expr {$xp + 0.23}] $y_inn
        }
    }
    set ::pair_bus [list [expr {($bus_left + $bus_right) / 2.0}] $y_inp $y_inn]

    # Tie each dummy's gate and outer strip to its TAIL strip
    foreach {outer inner} [list 0 1 $nf [expr {$nf - 1}]] {
        set xo [expr {$x0 + [lindex $strips $outer]}]
        set xi [expr {$x0 + [lindex $strips $inner]}]
        set xp [expr {($xo + $xi) / 2.0}]
        rect metal1 [expr {min($xo, $xi) - 0.115}] [expr {$front - 0.3}] [expr {max($xo, $xi) + 0.115}] $front
        rect metal1 [expr {min($xo, $xp) - 0.23}] [expr {$front - 0.3}] [expr {max($xo, $xp) + 0.23}] [expr {$y_top_pad + 0.115}]
    }

    # VSS shield over INN, at the distance of the rail under INP
    lassign [footprint $d] fl fr
    tap_rail n [expr {$x0 + $fl - 0.9}] [expr {$x0 + $fr + 0.9}] [expr {$front + 1.75}]
}

# Rows
set all_stubs {}
set row_index 0
foreach row $row_data {
    set direction [dict get $row direction]
    set front [lindex $row_front $row_index]
    set c [expr {$row_index / 2}]
    set tracks [lindex $channel_tracks $c]
    set rail_u [expr {-[dict get $row depth]}]
    puts "ota: row [dict get $row name]"
    foreach d [dict get $row devices] {
        place $d $front $direction
        wire_device $d $front $direction $rail_u
        foreach pin [dict get $d pins] {
            lassign $pin name x u kind
            set xa [expr {[dict get $d x] + $x}]
            set ys [pin_stack $xa [at $front $direction $u] $kind $direction]
            lappend all_stubs [list $c $name $xa $ys [expr {$kind in {m4top m4bottom} ? 0.44 : 0.3}]]
        }
    }
    foreach segment [dict get $row segments] {
        lassign $segment a b type
        set yr [at $front $direction $rail_u]
        tap_rail $type $a $b $yr
        if {$type eq "p"} {
            set far [at $front $direction [expr {$rail_u - 0.6}]]
            set near $front
            foreach d [dict get $row devices] {
                if {[dict get $d rail] eq "p"} {
                    set near [at $front $direction [expr {[dict get $d pad_u] + 0.2}]]
                }
            }
            rect nwell [expr {$a - 0.3}] $far [expr {$b + 0.3}] $near
        }
        foreach xa [list [expr {$a + 0.5}] [expr {$b - 0.5}]] {
            set supply [expr {$type eq "p" ? "VDD" : "VSS"}]
            pin_stack $xa $yr m1 $direction
            lappend all_stubs [list $c $supply $xa $yr]
        }
    }
    foreach d [dict get $row devices] {
        if {[dict get $d kind] eq "pair"} {
            lassign [footprint $d] fl fr
            set yr [expr {$front + 1.75}]
            foreach xa [list [expr {[dict get $d x] + $fl - 0.5}] [expr {[dict get $d x] + $fr + 0.5}]] {
                pin_stack $xa $yr m1 $direction
                lappend all_stubs [list $c VSS $xa $yr]
            }
        }
    }
    incr row_index
}

# Stubs from each pin to its track
puts "ota: stubs and tracks"
array unset reach_low
array unset reach_high
foreach stub $all_stubs {
    lassign $stub c name xa ys width
    if {$width eq ""} {set width 0.3}
    set key [track_key $name]
    set yt [dict get [lindex $channel_tracks $c] $key]
    vline metal3 $xa [expr {min($ys, $yt) - 0.15}] [expr {max($ys, $yt) + 0.15}] $width
    via2 $xa $yt
    set signed [expr {[net_side $name] > 0 ? -$xa : $xa}]
    set id "$c,$key"
    if {![info exists reach_low($id)]} {
        set reach_low($id) $signed
        set reach_high($id) $signed
    }
    set reach_low($id) [expr {min($reach_low($id), $signed)}]
    set reach_high($id) [expr {max($reach_high($id), $signed)}]
}

# Bridge stubs of one net that meet their track close together
# Two stubs from opposite rows may land less than a metal 3 space apart on their track.
foreach a $all_stubs {
    foreach b $all_stubs {
        lassign $a ca na xa ya
        lassign $b cb nb xb yb
        if {$ca != $cb || [track_key $na] ne [track_key $nb] || $xa >= $xb || $xb - $xa >= 0.7} continue
        if {[net_side $na] != [net_side $nb]} continue
        set yt [dict get [lindex $channel_tracks $ca] [track_key $na]]
        set low [expr {max(min($ya, $yt), min($yb, $yt))}]
        set high [expr {min(max($ya, $yt), max($yb, $yt))}]
        rect metal3 [expr {$xa - 0.165}] [expr {min($low, $high) - 0.165}] [expr {$xb + 0.165}] [expr {max($low, $high) + 0.165}]
    }
}

# Check for stubs of different nets that come too close
set clashes 0
foreach a $all_stubs {
    foreach b $all_stubs {
        lassign $a ca na xa ya
        lassign $b cb nb xb yb
        if {$ca != $cb || $na eq $nb || $xa > $xb || $xb - $xa >= 0.63} continue
        if {$xa == $xb && $na > $nb} continue
        set ta [dict get [lindex $channel_tracks $ca] [track_key $na]]
        set tb [dict get [lindex $channel_tracks $cb] [track_key $nb]]
        set low [expr {max(min($ya, $ta), min($yb, $tb)) - 0.33}]
        set high [expr {min(max($ya, $ta), max($yb, $tb))}]
        if {$low < $high} {
            puts "ota: warning: stubs of $na and $nb clash at x = [format %.3f $xa] in channel $ca"
            incr clashes
        }
    }
}

# Tracks, and trunks at the margins
# A twin track's P half is the mirror of its N half, so both halves have the same length.
for {set c 0} {$c < $channel_count} {incr c} {
    dict for {key yt} [lindex $channel_tracks $c] {
        set lo $reach_low($c,$key)
        set hi $reach_high($c,$key)
        if {[info exists trunk_x($key)]} {set lo [expr {-$trunk_x($key)}]}
        if {[net_side $key] < 0} {
            if {$hi > -0.4} {puts "ota: warning: $key crosses the centre line in channel $c"}
            hline metal2 [expr {$lo - 0.15}] [expr {$hi + 0.15}] $yt 0.32
            hline metal2 [expr {-$hi - 0.15}] [expr {-$lo + 0.15}] $yt 0.32
        } else {
            if {[info exists trunk_x($key)]} {set hi $trunk_x($key)}
            hline metal2 [expr {$lo - 0.15}] [expr {$hi + 0.15}] $yt 0.32
        }
    }
}
foreach key $trunk_keys {
    set ys {}
    foreach c $net_channels($key) {lappend ys [dict get [lindex $channel_tracks $c] $key]}
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    foreach x [list [expr {-$trunk_x($key)}] $trunk_x($key)] {
        vline metal3 $x [expr {$y1 - 0.15}] [expr {$y2 + 0.15}]
        foreach y $ys {via2 $x $y}
    }
}

# Ports and probed nets
puts "ota: labels"
proc pin_label {name layer x y index} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    if {$index > 0} {port make $index}
}
set index 0
foreach name [concat $ports $probes] {
    if {$name in $ports} {incr index; set number $index} else {set number 0}
    if {$name eq "INP" || $name eq "INN"} {
        lassign $pair_bus xb y_inp y_inn
        pin_label $name metal1 $xb [expr {$name eq "INP" ? $y_inp : $y_inn}] $number
        continue
    }
    set key [track_key $name]
    set sign [expr {[net_side $name] > 0 ? 1 : -1}]
    if {[info exists trunk_x($key)]} {
        set ys {}
        foreach c $net_channels($key) {lappend ys [dict get [lindex $channel_tracks $c] $key]}
        pin_label $name metal3 [expr {$sign * $trunk_x($key)}] [tcl::mathfunc::min {*}$ys] $number
        continue
    }
    for {set c 0} {$c < $channel_count} {incr c} {
        if {[dict exists [lindex $channel_tracks $c] $key]} {
            set yt [dict get [lindex $channel_tracks $c] $key]
            set xl [expr {($reach_low($c,$key) + $reach_high($c,$key)) / 2.0}]
            if {[net_side $name] > 0} {set xl [expr {-$xl}]}
            pin_label $name metal2 $xl $yt $number
            break
        }
    }
}

# Write the cell
puts "ota: $clashes stub clashes"
puts "ota: writing GDS"
select top cell
writeall force
gds write [file join $root build layout ota.gds]
puts "ota: done"
quit -noprompt
