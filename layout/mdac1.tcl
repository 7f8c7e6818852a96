#------------------------------------------------------------------------------
# mdac1.tcl  stage-1 MDAC core, drawn flat in Magic
#------------------------------------------------------------------------------

# Run from the output folder with the kit's magicrc: writes mdac1.mag and
# mdac1.gds. Each block is a procedure that paints into the edit cell at its
# corner and returns its pins, and the top cell joins them.

#==============================================================================
# Capacitor array and bottom-plate switches
#==============================================================================

proc mdac1_array {x0 y0} {

    #--- unit and grid sizes (um) ----------------------------------------------
    set plate        4.6    ;# met3 bottom plate, capm 4.32 inset by 0.14
    set rowgap       1.2    ;# capm.11, 1.34 from capm to any other met3
    set channel      2.5    ;# stub, via stack and five met2 tracks
    set dummychannel 1.6    ;# stub end 1.34 from the next capm
    set middle       5.3    ;# P and N channels side by side
    set trackpitch   0.42
    set stripe       {1.5 3.5}  ;# met4 over each plate, midway between channels
    set shieldgap    1.0    ;# stripe to the VSS met4 shield
    set shieldlow    12.5   ;# bottom of the shield, below the joining levels
    set base         24.0   ;# bottom of the dummy ring
    set rowpitch [expr {$plate + $rowgap}]
    set colpitch [expr {$plate + $channel}]

    # Column 0 is the dummy column and 1..6 the active P columns; the N side
    # is the mirror image about the array's vertical axis.
    for {set j 0} {$j <= 6} {incr j} {
        set colx($j) [expr {$j == 0 ? 0.5 : 0.5 + $plate + $dummychannel + ($j - 1) * $colpitch}]
    }
    set width  [expr {2 * ($colx(6) + $plate) + $middle}]
    for {set i 0} {$i <= 7} {incr i} {
        set rowy($i) [expr {$base + $i * $rowpitch}]
    }
    set topn   [list [expr {$rowy(7) + $plate + 0.3}] [expr {$rowy(7) + $plate + 1.3}]]
    set topp   [list [expr {$rowy(7) + $plate + 1.7}] [expr {$rowy(7) + $plate + 2.7}]]

    #--- P-side plan, top row first --------------------------------------------
    # Each pair takes opposite positions about the block centre, so a linear
    # gradient cancels in every ratio the calibration measures. The pairs are
    # CF 2, each Dk 1, B0A with B0B 1, BA 3, BB 3, and BA with BB 1 (rows 2
    # and 3 from the bottom, columns 1 and 4 from the left). The CF, BA and BB
    # pairs are spread over the rows and columns, and no column holds more
    # than five nets, which sets the channel at five tracks.
    set plan {
        {D5  D7  D2  D4  BA  D0}
        {CF  BA  B0A BB  D3  CF}
        {BB  D1  BB  D6  BB  BA}
        {BA  BA  D6  BB  D1  BB}
        {CF  D3  BB  B0B BA  CF}
        {D0  BA  D4  D2  D7  D5}
    }
    set levels {CFP CFN BA BB B0A B0B D0 D1 D2 D3 D4 D5 D6 D7}

    #--- switch slices, two under each active column ---------------------------
    # Each slice sits under a column that holds its net (D2 under the
    # neighbour of its columns, since the centre pair already has four).
    set slices {BA D5 D3 D1 D6 B0A B0B D4 D7 D2 D0 BB}
    #   symbol  P-side gates      N-side gates      wp  wn
    set table {
        BA      {SAB    {}}       {SAB    {}}       4   0
        BB      {{}     SB}       {{}     SB}       0   2
        B0A     {C0APUB C0APD}    {C0ANUB C0AND}    1   0.5
        B0B     {C0BPUB C0BPD}    {C0BNUB C0BND}    1   0.5
    }
    for {set k 0} {$k < 8} {incr k} {
        lappend table D$k [list UB$k D$k] [list DB$k U$k] 2 1
    }
    foreach {symbol gatesp gatesn wp wn} $table {
        dict set switches $symbol [list $gatesp $gatesn $wp $wn]
    }

    #--- switch rows (um) ------------------------------------------------------
    set sab     {0.6 1.0}
    set sb      {1.4 1.8}
    set vsstap  {2.3 2.8}
    set nrow    4.6
    set vrn     {5.9 6.3}
    set vrp     {6.7 7.1}
    set prow    9.4
    set vddtap  {12.1 12.6}
    set well    {6.55 12.95}

    set mirror 0
    set rect {{layer x1 y1 x2 y2} {
        upvar 1 x0 x0 y0 y0 mirror mirror width width
        if {$mirror} {
            lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
        }
        box values [format %.3fum [expr {$x0 + $x1}]] [format %.3fum [expr {$y0 + $y1}]] \
                   [format %.3fum [expr {$x0 + $x2}]] [format %.3fum [expr {$y0 + $y2}]]
        paint $layer
    }}
    # The kit's generators always draw at the origin, so each switch is drawn
    # in a scratch cell and flattened in place, its gate centred on (x, y).
    set device {{type w x y top} {
        upvar 1 x0 x0 y0 y0 mirror mirror width width
        if {$mirror} { set x [expr {$width - $x}] }
        set parent [cellname list self]
        load mdac1_array_device -silent
        box values -10um -10um 10um 10um
        erase *
        box values 0 0 0 0
        set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
        dict set p w $w
        dict set p l 0.15
        dict set p nf 1
        dict set p guard 0
        dict set p topc $top
        dict set p botc [expr {!$top}]
        sky130::sky130_fd_pr__${type}_01v8_draw $p
        box values -10um -10um 10um 10um
        select clear
        select area [expr {$type eq "pfet" ? "pmos" : "nmos"}]
        lassign [select bbox] gx1 gy1 gx2 gy2
        select clear
        load $parent
        set cx [format %.3fum [expr {$x0 + $x - ($gx1 + $gx2) / 400.0}]]
        set cy [format %.3fum [expr {$y0 + $y - ($gy1 + $gy2) / 400.0}]]
        box values $cx $cy $cx $cy
        flatten -doinplace [getcell mdac1_array_device child 0 0]
    }}
    set pins [dict create]

    # The N side mirrors the P side, so both halves see the same routes,
    # switches and neighbours. The dummy ring gives every active unit the
    # same surroundings.
    foreach side {P N} mirror {0 1} {
        set spans [dict create]

        #=== capacitor units ===================================================
        for {set j 0} {$j <= 6} {incr j} {
            set x $colx($j)
            set edge [expr {$x + $plate}]

            # track per net of this column
            set tracks [dict create]
            if {$j > 0} {
                for {set r 5} {$r >= 0} {incr r -1} {
                    set net [lindex $plan [expr {5 - $r}] [expr {$j - 1}]]
                    if {![dict exists $tracks $net]} {
                        dict set tracks $net [list [expr {$edge + 0.62 + $trackpitch * [dict size $tracks]}] [expr {$r + 1}]]
                    }
                }
            }

            for {set i 0} {$i <= 7} {incr i} {
                set y $rowy($i)
                apply $rect m3     $x $y [expr {$x + $plate}] [expr {$y + $plate}]
                apply $rect mimcap [expr {$x + 0.14}] [expr {$y + 0.14}] [expr {$x + 4.46}] [expr {$y + 4.46}]
                apply $rect m3     $edge [expr {$y + 2.1}] [expr {$edge + 0.4}] [expr {$y + 2.5}]

                # top-plate contact under the stripe; a ring dummy in an active
                # column is contacted right of the stripe and joins the shield
                set dummy [expr {$j == 0 || $i == 0 || $i == 7}]
                set contact [expr {!$dummy ? [lindex $stripe 0] : ($j > 0 ? [lindex $stripe 1] + 0.4 : 2.3)}]
                set right   [expr {!$dummy ? [lindex $stripe 1] : ($j > 0 ? [lindex $stripe 1] + $shieldgap : 4.3)}]
                apply $rect mimcc  [expr {$x + $contact + 0.04}] [expr {$y + 0.34}] [expr {$x + min($right, 4.3) - 0.04}] [expr {$y + 4.26}]
                apply $rect m4     [expr {$x + $contact}]        [expr {$y + 0.3}]  [expr {$x + $right}]        [expr {$y + 4.3}]
                if {$dummy} {
                    # dummy: top plate onto its own bottom plate
                    apply $rect m4   [expr {$x + 4.3}]  [expr {$y + 2.1}]  [expr {$edge + 0.36}] [expr {$y + 2.5}]
                    apply $rect via3 [expr {$edge + 0.02}] [expr {$y + 2.14}] [expr {$edge + 0.34}] [expr {$y + 2.46}]
                    continue
                }

                # stub via stack, then met1 across to the net's track
                set net [lindex $plan [expr {7 - $i - 1}] [expr {$j - 1}]]
                set tx [lindex [dict get $tracks $net] 0]
                apply $rect m2   [expr {$edge + 0.06}] [expr {$y + 2.115}] [expr {$edge + 0.34}] [expr {$y + 2.485}]
                apply $rect via2 [expr {$edge + 0.06}] [expr {$y + 2.16}]  [expr {$edge + 0.34}] [expr {$y + 2.44}]
                apply $rect via1 [expr {$edge + 0.07}] [expr {$y + 2.17}]  [expr {$edge + 0.33}] [expr {$y + 2.43}]
                apply $rect m1   [expr {$edge + 0.04}] [expr {$y + 2.17}]  [expr {$tx + 0.16}]   [expr {$y + 2.43}]
                apply $rect via1 [expr {$tx - 0.13}]   [expr {$y + 2.17}]  [expr {$tx + 0.13}]   [expr {$y + 2.43}]
            }

            # tracks down to the joining levels
            dict for {net track} $tracks {
                lassign $track tx top
                set key [expr {$net eq "CF" ? "CF$side" : $net}]
                set yc [expr {$base - 1.4 - 0.7 * [lsearch $levels $key]}]
                apply $rect m2   [expr {$tx - 0.14}] [expr {$yc - 0.185}] [expr {$tx + 0.14}] [expr {$rowy($top) + 2.5}]
                apply $rect via2 [expr {$tx - 0.14}] [expr {$yc - 0.14}]  [expr {$tx + 0.14}] [expr {$yc + 0.14}]
                dict lappend spans $key [expr {$mirror ? $width - $tx : $tx}]
            }

            # The stripe runs straight over both ring rows to its bus, so every
            # active plate has the same stripe above and below it. The VSS
            # shield fills each channel at met4 and takes most of a neighbouring
            # stripe's fringe that would reach the plates and tracks, which Magic
            # extracts out to 8 um.
            if {$j > 0} {
                set bus [expr {$side eq "P" ? [lindex $topp 1] : [lindex $topn 1]}]
                apply $rect m4 [expr {$x + [lindex $stripe 0]}] [expr {$rowy(0) + 0.3}] [expr {$x + [lindex $stripe 1]}] $bus
            }
            set right [expr {$j < 6 ? $colx([expr {$j + 1}]) + [lindex $stripe 0] - $shieldgap : $width / 2.0}]
            set left  [expr {$j > 0 ? $x + [lindex $stripe 1] + $shieldgap : $edge}]
            apply $rect m4 $left $shieldlow $right [expr {$rowy(7) + $plate - 0.1}]
        }
        apply $rect m4 0.5 $shieldlow [expr {$width / 2.0}] [expr {$rowy(0) + 0.3 - $shieldgap}]

        # dummy ring bottom plates, tied to VSS below the left column
        set edge [expr {$colx(0) + $plate}]
        apply $rect m3 $edge [expr {$rowy(0) + 1.0}] [expr {$edge + 0.4}] [expr {$rowy(7) + 2.5}]
        foreach i {0 7} {
            for {set j 0} {$j <= 6} {incr j} {
                set next [expr {$j < 6 ? $colx([expr {$j + 1}]) : $width / 2.0}]
                apply $rect m3 [expr {$colx($j) + $plate}] [expr {$rowy($i) + 2.1}] $next [expr {$rowy($i) + 2.5}]
            }
        }

        #=== switches ==========================================================
        foreach symbol $slices position [lsort -real [concat {*}[lmap j {1 2 3 4 5 6} {
                list [expr {$colx($j) + 0.9}] [expr {$colx($j) + 3.5}]}]]] {
            set xs $position
            set xn [expr {$xs - 0.8}]
            set xd [expr {$xs + 0.8}]
            lassign [dict get $switches $symbol] gatesp gatesn wp wn
            lassign [expr {$side eq "P" ? $gatesp : $gatesn}] pgate ngate
            set port [expr {![string match D* $symbol]}]
            set yc [expr {$base - 1.4 - 0.7 * [lsearch $levels $symbol]}]
            set bottom [expr {$port ? 0 : ($wn > 0 ? $nrow - 0.16 : $prow - 0.16)}]

            # PMOS above its VRP rail, NMOS below its VRN rail
            foreach {type w xg row lo hi sign gate} [list \
                    pfet $wp $xs $prow [lindex $vrp 0] $prow 1 $pgate \
                    nfet $wn $xn $nrow $nrow [lindex $vrn 1] -1 $ngate] {
                if {$w <= 0} continue
                apply $device $type $w $xg $row [expr {$sign > 0}]
                set gy [expr {$row + $sign * ($w / 2.0 + 0.32)}]
                apply $rect m1   [expr {$xg - 0.335}] $lo                  [expr {$xg - 0.105}] $hi
                apply $rect m1   [expr {$xg + 0.105}] [expr {$row - 0.13}] [expr {$xd + 0.16}] [expr {$row + 0.13}]
                apply $rect via1 [expr {$xd - 0.13}]  [expr {$row - 0.13}] [expr {$xd + 0.13}] [expr {$row + 0.13}]
                apply $rect m1   [expr {$xg - 0.18}]  [expr {$gy - 0.13}]  [expr {$xg + 0.18}] [expr {$gy + 0.13}]
                apply $rect via1 [expr {$xg - 0.13}]  [expr {$gy - 0.13}]  [expr {$xg + 0.13}] [expr {$gy + 0.13}]
                apply $rect m2   [expr {$xg - 0.14}]  0                    [expr {$xg + 0.14}] [expr {$gy + 0.16}]
                set x [expr {$mirror ? $width - $xg : $xg}]
                dict lappend pins $gate [list m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 1.0]
            }

            # drop from the joining level
            apply $rect m2   [expr {$xd - 0.14}] $bottom              [expr {$xd + 0.14}] [expr {$yc + 0.185}]
            apply $rect via2 [expr {$xd - 0.14}] [expr {$yc - 0.14}]  [expr {$xd + 0.14}] [expr {$yc + 0.14}]
            set x [expr {$mirror ? $width - $xd : $xd}]
            dict lappend spans $symbol $x
            if {$port} {
                dict lappend pins $symbol$side [list m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 1.0]
            }
        }

        #=== joining levels ====================================================
        set mirror 0
        dict for {key xs} $spans {
            set yc [expr {$base - 1.4 - 0.7 * [lsearch $levels $key]}]
            set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set right [expr {$key eq "CF$side" ? $width : [tcl::mathfunc::max {*}$xs] + 0.2}]
            apply $rect m3 $left [expr {$yc - 0.2}] $right [expr {$yc + 0.2}]
            if {$key eq "CF$side"} {
                dict lappend pins OUT$side [list m3 [expr {$width - 1.0}] [expr {$yc - 0.2}] $width [expr {$yc + 0.2}]]
            }
        }
    }

    #=== rails and wells ======================================================
    set mirror 0
    set left 0.7
    set right [expr {$width - 0.7}]
    apply $rect nwell 0.5 [lindex $well 0] [expr {$width - 0.5}] [lindex $well 1]
    foreach {diff cont tap} [list psd psc $vsstap nsd nsc $vddtap] {
        lassign $tap ya yb
        set ym [expr {($ya + $yb) / 2.0}]
        apply $rect $diff $left $ya $right $yb
        apply $rect $cont [expr {$left + 0.2}] [expr {$ym - 0.085}] [expr {$right - 0.2}] [expr {$ym + 0.085}]
        apply $rect li    [expr {$left + 0.1}] [expr {$ym - 0.165}] [expr {$right - 0.1}] [expr {$ym + 0.165}]
        apply $rect mcon  [expr {$left + 0.2}] [expr {$ym - 0.085}] [expr {$right - 0.2}] [expr {$ym + 0.085}]
        apply $rect m1    $left $ya $right $yb
    }
    apply $rect m1 $left [lindex $vrn 0] $right [lindex $vrn 1]
    apply $rect m1 $left [lindex $vrp 0] $right [lindex $vrp 1]

    # supplies and references down to the bottom edge
    set vssx [expr {$colx(0) + $plate + 0.2}]
    foreach net {VDD VRP VRN VSS} x [list 1.0 1.8 2.6 $vssx] rail [list $vddtap $vrp $vrn $vsstap] {
        set ym [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
        set top [expr {$net eq "VSS" ? $rowy(0) + 1.485 : $ym + 0.16}]
        apply $rect m2   [expr {$x - 0.14}] 0 [expr {$x + 0.14}] $top
        apply $rect via1 [expr {$x - 0.13}] [expr {$ym - 0.13}] [expr {$x + 0.13}] [expr {$ym + 0.13}]
        dict lappend pins $net [list m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 1.0]
    }
    apply $rect via2 [expr {$vssx - 0.14}] [expr {$rowy(0) + 1.16}] [expr {$vssx + 0.14}] [expr {$rowy(0) + 1.44}]

    # SAB and SB join the P and N halves
    foreach net {SAB SB} band [list $sab $sb] {
        set xs [lmap pin [dict get $pins $net] {expr {[lindex $pin 1] + 0.14}}]
        lassign $band ya yb
        apply $rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $ya [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $yb
        foreach x $xs {
            apply $rect via2 [expr {$x - 0.14}] [expr {($ya + $yb) / 2.0 - 0.14}] [expr {$x + 0.14}] [expr {($ya + $yb) / 2.0 + 0.14}]
        }
    }

    #=== top-plate buses ======================================================
    set pleft [expr {$colx(1) + [lindex $stripe 0]}]
    set nleft [expr {$width - $colx(6) - [lindex $stripe 1]}]
    foreach net {TOPP TOPN} start [list $pleft $nleft] band [list $topp $topn] {
        lassign $band ya yb
        apply $rect m4 $start $ya $width $yb
        dict lappend pins $net [list m4 [expr {$width - 1.0}] $ya $width $yb]
    }

    cellname delete mdac1_array_device

    # pins to absolute um
    set result [dict create]
    dict for {net list} $pins {
        foreach pin $list {
            lassign $pin layer x1 y1 x2 y2
            dict lappend result $net [list $layer {*}[lmap v [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]] {
                format %.3f $v}]]
        }
    }
    return $result
}

#==============================================================================
# OTA
#==============================================================================

#------------------------------------------------------------------------------
# Device rows
#------------------------------------------------------------------------------
# The table holds the half above the mirror axis, nearest band first. The half
# below is its mirror image with every P net exchanged for its N twin, so the
# XBNN and XBPN boosters mirror XBNP and XBPP. A row lists the diffusion nets
# between gate nets; a gate may carry its own length (NET:L), and "|" breaks
# the diffusion. Booster nets named bn_* and bp_* stay inside their half.

set ota_bands {}
proc ota_band {polarity} {lappend ::ota_bands $polarity {}}
proc ota_row {name type w l sequence} {
  lset ::ota_bands end [concat [lindex $::ota_bands end] [list $name $type $w $l $sequence]]
}

ota_band n
# input pair ABBAABBA over BAABBAAB below the axis: common centroid
ota_row XM   nfet_01v8_lvt 4    0.5 {SPN INP TAIL INN SPP INN TAIL INP SPN INP TAIL INN SPP INN TAIL INP SPN}
# tail beside the pair, half on each side of the axis
ota_row XMT  nfet_01v8     2.5  1   {VSS VBN TAIL VBN VSS VBN TAIL VBN VSS VBN TAIL VBN VSS VBN TAIL VBN VSS}
# sink and NMOS cascode in series per side, groups PNNP over NPPN: common centroid
ota_row XSNC nfet_01v8     2.5  1   {VSS CMC SNP GNP:0.5 OUTP GNP:0.5 SNP CMC VSS CMC SNN GNN:0.5 OUTN GNN:0.5 SNN CMC VSS CMC SNN GNN:0.5 OUTN GNN:0.5 SNN CMC VSS CMC SNP GNP:0.5 OUTP GNP:0.5 SNP CMC VSS}
# XBPP tail next to its pair
ota_row BPT  nfet_01v8     0.5  2   {VSS VBN bp_t VBN VSS VBN bp_t VBN VSS}
# XBPP pair ABBAABBA on a shared tail diffusion
ota_row BPM  nfet_01v8_lvt 1.25 0.5 {bp_1 SPP bp_t VSP bp_2 VSP bp_t SPP bp_1 SPP bp_t VSP bp_2 VSP bp_t SPP bp_1}

ota_band p
# PMOS cascodes AABBBBAA over BBAAAABB: common centroid without shared diffusion
ota_row XMPC pfet_01v8_lvt 7    0.5 {SPP GPP OUTP GPP SPP | SPN GPN OUTN GPN SPN GPN OUTN GPN SPN | SPP GPP OUTP GPP SPP}
# folding sources ABBA repeated, mirrored below: common centroid
ota_row XMP  pfet_01v8     6.67 1   {SPP VBP VDD VBP SPN VBP VDD VBP SPP VBP VDD VBP SPN VBP VDD VBP SPP VBP VDD VBP SPN VBP VDD VBP SPP VBP VDD VBP SPN VBP VDD VBP SPP}
# XBNP pair ABBAABBA on a shared tail diffusion
ota_row BNM  pfet_01v8_lvt 2.5  0.5 {bn_1 SNP bn_t VSN bn_2 VSN bn_t SNP bn_1 SNP bn_t VSN bn_2 VSN bn_t SNP bn_1}
# XBNP tail next to its pair
ota_row BNT  pfet_01v8     1.2  2   {VDD VBP bn_t VBP VDD VBP bn_t VBP VDD}

ota_band p
# XBNP load mirror ABBA with the diode fingers inside
ota_row BNL  pfet_01v8     0.5  0.5 {GNP bn_d VDD bn_d bn_d bn_d VDD bn_d GNP bn_d VDD bn_d bn_d bn_d VDD bn_d GNP}
# XBPP sinks ABBA on a shared supply diffusion
ota_row BPS  pfet_01v8     0.6  1   {bp_1 VBP VDD VBP bp_2 VBP VDD VBP bp_1 VBP VDD VBP bp_2 VBP VDD VBP bp_1}
# XBPP cascodes AABBBBAA
ota_row BPC  pfet_01v8_lvt 1.4  0.5 {bp_1 VCP GPP VCP bp_1 | bp_2 VCP bp_d VCP bp_2 VCP bp_d VCP bp_2 | bp_1 VCP GPP VCP bp_1}
ota_row BPCC pfet_01v8     1.7  2.5 {VDD GPP VDD GPP VDD GPP VDD GPP VDD}

ota_band n
# XBNP sinks ABBA on a shared supply diffusion
ota_row BNS  nfet_01v8     0.5  1   {bn_1 VBN VSS VBN bn_2 VBN VSS VBN bn_1 VBN VSS VBN bn_2 VBN VSS VBN bn_1}
# XBNP cascodes AABBBBAA
ota_row BNC  nfet_01v8     0.42 0.5 {bn_1 VCN GNP VCN bn_1 | bn_2 VCN bn_d VCN bn_2 VCN bn_d VCN bn_2 | bn_1 VCN GNP VCN bn_1}
ota_row BNCC nfet_01v8     0.75 2.5 {VSS GNP VSS GNP VSS GNP VSS GNP VSS}
# XBPP load mirror ABBA with the diode fingers inside
ota_row BPL  nfet_01v8     1    1   {GPP bp_d VSS bp_d bp_d bp_d VSS bp_d GPP bp_d VSS bp_d bp_d bp_d VSS bp_d GPP}

# pins taken out in the upper half; the mirror adds INN, OUTN and a second copy
# of every shared net
set ota_pins {
  left  {INP OUTP CMC}
  right {VBN VBP VCN VCP VSN VSP VDD VSS}
}

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------
proc ota_swap {net} {
  set twins {INP INN INN INP OUTP OUTN OUTN OUTP SPP SPN SPN SPP
             SNP SNN SNN SNP GPP GPN GPN GPP GNP GNN GNN GNP}
  if {[dict exists $twins $net]} {return [dict get $twins $net]}
  return $net
}

proc ota_local {net} {string match {b[np]_*} $net}

proc ota_round {value} {expr {round($value * 200.0) / 200.0}}

proc ota_um {value} {format %.3fum [ota_round $value]}

proc ota_paint {layer x1 y1 x2 y2} {
  box [ota_um [expr {min($x1, $x2)}]] [ota_um [expr {min($y1, $y2)}]] \
      [ota_um [expr {max($x1, $x2)}]] [ota_um [expr {max($y1, $y2)}]]
  paint $layer
}

#------------------------------------------------------------------------------
# Block
#------------------------------------------------------------------------------
# Levels count up from the axis, three to a band: tap, gate channel and
# source/drain channel. Gates run down to metal2 tracks in the gate channel and
# sources and drains up to their own; metal3 columns join the tracks.

proc mdac1_ota {x0 y0} {
  global ota_bands ota_pins ota_box

  set pitch  0.46
  set colgap 0.7
  set rowgap 1.0
  set xstart 1.0

  # fingers and stubs
  set fingers {}
  set stubs {}
  set polarity {}
  set tallest {}
  set xmax 0
  set band 0
  foreach {kind rows} $ota_bands {
    lappend polarity $kind
    set x $xstart
    set wmax 0
    foreach {name type w l sequence} $rows {
      set contact [expr {$x + 0.145}]
      set expect diff
      set broken 0
      foreach token $sequence {
        if {$token eq "|"} {
          set broken 1
          set expect diff
          continue
        }
        if {$expect eq "diff"} {
          if {$broken} {set contact [expr {$contact + 0.59}]}
          set broken 0
          lappend stubs [list $band d $token $contact $w]
          set expect gate
        } else {
          lassign [split $token :] net length
          if {$length eq ""} {set length $l}
          set gate [expr {$contact + 0.145 + $length / 2.0}]
          lappend fingers [list $band $type $w $length $gate]
          lappend stubs [list $band g $net $gate $w]
          set contact [expr {$contact + 0.29 + $length}]
          set expect diff
        }
      }
      set x [expr {$contact + 0.145 + $rowgap}]
      set wmax [expr {max($wmax, $w)}]
    }
    lappend tallest $wmax
    set xmax [expr {max($xmax, $x - $rowgap)}]
    incr band
  }
  set nbands $band
  set width [expr {$xmax + 1.0}]

  # levels and places of every net
  set where {}
  foreach stub $stubs {
    lassign $stub b side net x
    dict lappend where $net [expr {3 * $b + ($side eq "g" ? 1 : 2)}] $x
  }
  for {set b 0} {$b < $nbands} {incr b} {
    set supply [expr {[lindex $polarity $b] eq "n" ? "VSS" : "VDD"}]
    dict lappend where $supply [expr {3 * $b}] {}
  }

  # metal3 columns, longest first, near the mean of their stubs
  # A twin pair takes two neighbouring columns over the union of both ranges,
  # so the mirrored half finds them free as well, and keeps the columns beside
  # it empty so both twins couple to the same neighbours.
  set units {}
  dict for {net spots} $where {
    set twin [ota_swap $net]
    if {$twin ne $net && [string compare $twin $net] < 0} continue
    set members [list $net]
    if {$twin ne $net} {lappend members $twin}
    set levels {}
    set xs {}
    foreach member $members {
      foreach {level x} [dict get $where $member] {
        lappend levels $level
        if {$x ne ""} {lappend xs $x}
      }
    }
    set levels [lsort -integer -unique $levels]
    if {[ota_local $net] && [llength $levels] < 2} continue
    set low [expr {[ota_local $net] ? [lindex $levels 0] : 0}]
    set high [lindex $levels end]
    set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    lappend units [list $members $low $high $mean]
  }
  set units [lsort -decreasing -command {apply {{a b} {
    expr {[lindex $a 2] - [lindex $a 1] - [lindex $b 2] + [lindex $b 1]}
  }}} $units]

  set ncols [expr {int(($width - 1.6) / $colgap) + 1}]
  set taken {}
  set column {}
  foreach unit $units {
    lassign $unit members low high mean
    set span [expr {[llength $members] == 2 ? 4 : 1}]
    set home [expr {int(round(($mean - 0.8) / $colgap))}]
    for {set step 0} {$step < 2 * $ncols} {incr step} {
      set i [expr {$home + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
      if {$i < 0 || $i + $span > $ncols} continue
      set free 1
      for {set j $i} {$j < $i + $span} {incr j} {
        if {![dict exists $taken $j]} continue
        foreach {a b} [dict get $taken $j] {
          if {$low <= $b && $a <= $high} {set free 0}
        }
      }
      if {$free} break
    }
    if {!$free} {error "no metal3 column left for $members"}
    for {set j $i} {$j < $i + $span} {incr j} {dict lappend taken $j $low $high}
    if {$span > 1} {incr i}
    foreach member $members {
      dict set column $member [expr {0.8 + $i * $colgap}]
      incr i
    }
  }

  # metal2 segments, pins run out to the block edge
  set channels {}
  dict for {net spots} $where {
    foreach {level x} $spots {
      if {$level % 3} {dict lappend channels $level $net $x}
    }
  }
  set pinned {}
  foreach {side nets} $ota_pins {
    foreach net $nets {
      set levels {}
      foreach {level x} [dict get $where $net] {
        if {$level % 3} {lappend levels $level}
      }
      dict set pinned [lindex [lsort -integer $levels] 0],$net $side
    }
  }
  set segments {}
  dict for {level spots} $channels {
    foreach net [lsort -unique [dict keys $spots]] {
      set xs {}
      foreach {name x} $spots {
        if {$name eq $net} {lappend xs $x}
      }
      foreach member [list $net [ota_swap $net]] {
        if {[dict exists $column $member]} {lappend xs [dict get $column $member]}
      }
      set xs [lsort -real $xs]
      set x1 [expr {[lindex $xs 0] - 0.2}]
      set x2 [expr {[lindex $xs end] + 0.2}]
      if {[dict exists $pinned $level,$net]} {
        if {[dict get $pinned $level,$net] eq "left"} {set x1 0} else {set x2 $width}
      }
      lappend segments [list $level $net $x1 $x2]
    }
  }

  # left-edge packing, slot 0 next to the devices
  set placed {}
  set tracks {}
  foreach segment [lsort -real -index 2 $segments] {
    lassign $segment level net x1 x2
    set ends {}
    if {[dict exists $placed $level]} {set ends [dict get $placed $level]}
    set slot 0
    while {$slot < [llength $ends] && [lindex $ends $slot] + 0.35 > $x1} {incr slot}
    lset ends $slot $x2
    dict set placed $level $ends
    lappend tracks [list $level $net $x1 $x2 $slot]
  }

  # band heights, y measured up from the axis
  set base 0.0
  set bandy {}
  for {set b 0} {$b < $nbands} {incr b} {
    set gateslots [llength [dict get $placed [expr {3 * $b + 1}]]]
    set sdslots [llength [dict get $placed [expr {3 * $b + 2}]]]
    set gate0 [expr {$base + 0.55 + $pitch * ($gateslots - 1)}]
    set diff [expr {$gate0 + 0.6}]
    set sd0 [expr {$diff + [lindex $tallest $b] + 0.45}]
    set top [expr {$sd0 + $pitch * ($sdslots - 1)}]
    lappend bandy [list $base $gate0 $diff $sd0 $top]
    set base [expr {$top + 0.6}]
  }
  set half [expr {[lindex $bandy end 4] + 0.75}]
  set height [expr {2 * $half}]
  set axis [expr {$y0 + $half}]
  set ota_box [list $x0 $y0 [ota_round [expr {$x0 + $width}]] [ota_round [expr {$y0 + $height}]]]

  # The generators always draw at the cell origin, so each variant is drawn
  # once in a scratch cell, placed as an instance and flattened in place. The
  # edit cell is reloaded afterwards, so it must be the root cell.
  set editcell [cellname list self]
  set variants {}
  foreach s {1 -1} {
    foreach finger $fingers {
      lassign $finger b type w l x
      set key [list $type $w $l $s]
      if {[dict exists $variants $key]} continue
      set name ota_dev[dict size $variants]
      if {[lsearch [cellname list allcells] $name] >= 0} {cellname delete $name}
      load $name -silent
      set p [sky130::sky130_fd_pr__${type}_defaults]
      dict set p w $w
      dict set p l $l
      dict set p nf 1
      dict set p guard 0
      dict set p topc [expr {$s < 0}]
      dict set p botc [expr {$s > 0}]
      box values 0 0 0 0
      sky130::sky130_fd_pr__${type}_draw $p
      dict set variants $key $name
    }
  }
  load $editcell

  set pins {}
  set vias {}
  foreach s {1 -1} {
    # devices, diffusion edge on the gate side at the band's diff line
    foreach finger $fingers {
      lassign $finger b type w l x
      set offset [expr {[string index $type 0] eq "n" ? 0.155 : 0.1775}]
      set yc [expr {$axis + $s * ([lindex $bandy $b 2] + $w / 2.0 - $offset)}]
      box [ota_um [expr {$x0 + $x}]] [ota_um $yc] [ota_um [expr {$x0 + $x}]] [ota_um $yc]
      flatten -doinplace [getcell [dict get $variants [list $type $w $l $s]] child 0 0]
    }

    # metal2 tracks, via2 to the net's column, pins
    set slotof {}
    foreach track $tracks {
      lassign $track level net x1 x2 slot
      lassign [lindex $bandy [expr {$level / 3}]] base gate0 diff sd0
      if {$level % 3 == 1} {
        set y [expr {$gate0 - $pitch * $slot}]
      } else {
        set y [expr {$sd0 + $pitch * $slot}]
      }
      dict set slotof $level,$net $y
      set ya [expr {$axis + $s * $y}]
      ota_paint metal2 [expr {$x0 + $x1}] [expr {$ya - 0.15}] [expr {$x0 + $x2}] [expr {$ya + 0.15}]

      set actual [expr {$s > 0 ? $net : [ota_swap $net]}]
      if {[dict exists $column $actual]} {
        set xcol [expr {$x0 + [dict get $column $actual]}]
        ota_paint via2 [expr {$xcol - 0.14}] [expr {$ya - 0.14}] [expr {$xcol + 0.14}] [expr {$ya + 0.14}]
        dict lappend vias [expr {[ota_local $actual] ? "$actual$s" : $actual}] $xcol $ya
      }
      if {[dict exists $pinned $level,$net]} {
        if {[dict get $pinned $level,$net] eq "left"} {
          set xp1 $x0
          set xp2 [expr {$x0 + 1.0}]
        } else {
          set xp1 [expr {$x0 + $width - 1.0}]
          set xp2 [expr {$x0 + $width}]
        }
        dict lappend pins $actual [list met2 [ota_round $xp1] [ota_round [expr {$ya - 0.15}]] \
            [ota_round $xp2] [ota_round [expr {$ya + 0.15}]]]
      }
    }

    # metal1 stubs with via1 onto the tracks
    foreach stub $stubs {
      lassign $stub b side net x w
      set level [expr {3 * $b + ($side eq "g" ? 1 : 2)}]
      set y [dict get $slotof $level,$net]
      set diff [lindex $bandy $b 2]
      if {$side eq "g"} {
        set from [expr {$diff - 0.3}]
        set to [expr {$y - 0.16}]
      } else {
        set from [expr {$diff + $w - 0.2}]
        set to [expr {$y + 0.16}]
      }
      set xa [expr {$x0 + $x}]
      set ya [expr {$axis + $s * $y}]
      ota_paint metal1 [expr {$xa - 0.13}] [expr {$axis + $s * $from}] [expr {$xa + 0.13}] [expr {$axis + $s * $to}]
      ota_paint via1 [expr {$xa - 0.13}] [expr {$ya - 0.13}] [expr {$xa + 0.13}] [expr {$ya + 0.13}]
    }

    # taps and wells
    for {set b 0} {$b < $nbands} {incr b} {
      set base [lindex $bandy $b 0]
      set ya [expr {$axis + $s * $base}]
      set xl [expr {$x0 + 0.8}]
      set xr [expr {$x0 + $width - 0.8}]
      if {[lindex $polarity $b] eq "n"} {
        set supply VSS
        set tap psubdiff
      } else {
        set supply VDD
        set tap nsubdiff
        if {$b + 1 < $nbands && [lindex $polarity $b+1] eq "p"} {
          set top [expr {[lindex $bandy $b+1 0] - 0.455}]
        } else {
          set top [expr {[lindex $bandy $b 2] + [lindex $tallest $b] + 0.3}]
        }
        ota_paint nwell [expr {$x0 + 0.5}] [expr {$axis + $s * ($base - 0.455)}] \
            [expr {$x0 + $width - 0.5}] [expr {$axis + $s * $top}]
      }
      ota_paint $tap          $xl                   [expr {$ya - 0.205}] $xr                   [expr {$ya + 0.205}]
      ota_paint ${tap}cont    [expr {$xl + 0.12}]   [expr {$ya - 0.085}] [expr {$xr - 0.12}]   [expr {$ya + 0.085}]
      ota_paint locali        [expr {$xl + 0.04}]   [expr {$ya - 0.165}] [expr {$xr - 0.04}]   [expr {$ya + 0.165}]
      ota_paint viali         [expr {$xl + 0.2}]    [expr {$ya - 0.085}] [expr {$xr - 0.2}]    [expr {$ya + 0.085}]
      ota_paint metal1        [expr {$xl + 0.1}]    [expr {$ya - 0.17}]  [expr {$xr - 0.1}]    [expr {$ya + 0.17}]
      set xcol [expr {$x0 + [dict get $column $supply]}]
      ota_paint via1          [expr {$xcol - 0.13}] [expr {$ya - 0.13}]  [expr {$xcol + 0.13}] [expr {$ya + 0.13}]
      ota_paint metal2        [expr {$xcol - 0.2}]  [expr {$ya - 0.15}]  [expr {$xcol + 0.2}]  [expr {$ya + 0.15}]
      ota_paint via2          [expr {$xcol - 0.14}] [expr {$ya - 0.14}]  [expr {$xcol + 0.14}] [expr {$ya + 0.14}]
      dict lappend vias $supply $xcol $ya
    }
  }

  # metal3 columns
  dict for {key spots} $vias {
    set ys {}
    foreach {x y} $spots {lappend ys $y}
    set ys [lsort -real $ys]
    ota_paint metal3 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.2}]
  }

  foreach name [dict values $variants] {cellname delete $name}
  return $pins
}

#==============================================================================
# VCM gates and CMFB
#==============================================================================

proc mdac1_cm {x0 y0} {

    #==========================================================================
    # Helpers (um, relative to the block corner)
    #==========================================================================
    set rect {{layer x1 y1 x2 y2 {op paint}} {
        upvar 1 x0 ox y0 oy
        box [format %.3fum [expr {$ox + min($x1, $x2)}]] [format %.3fum [expr {$oy + min($y1, $y2)}]] \
            [format %.3fum [expr {$ox + max($x1, $x2)}]] [format %.3fum [expr {$oy + max($y1, $y2)}]]
        $op $layer
    }}
    # The kit generators always draw at the cell origin, so each device is
    # drawn once into a scratch cell, placed as an instance and flattened.
    set device {{type w nf x y} {
        upvar 1 x0 ox y0 oy home home
        set cell mdac1_cm_gen_${type}_[string map {. p} $w]_$nf
        if {[lsearch -exact [cellname list allcells] $cell] < 0} {
            load $cell -silent
            set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
            dict set p w $w
            dict set p nf $nf
            dict set p guard 0
            sky130::sky130_fd_pr__${type}_01v8_draw $p
            load $home -silent
        }
        set px [format %.3fum [expr {$ox + $x}]]
        set py [format %.3fum [expr {$oy + $y}]]
        box $px $py $px $py
        getcell $cell child 0 0
        flatten -doinplace
    }}
    set pin {{net layer x1 y1 x2 y2} {
        upvar 1 x0 ox y0 oy pins pins
        set r [list $layer]
        foreach v [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]] {
            lappend r [expr {round($v * 1000) / 1000.0}]
        }
        dict lappend pins $net $r
    }}
    # met2 line from x to the trunk of net, via2 on the trunk
    set tie {{net y1 y2 x} {
        upvar 1 rect rect x0 x0 y0 y0 trunk trunk ttop ttop
        set xt [dict get $trunk $net]
        apply $rect m2 [expr {min($x, $xt)}] $y1 [expr {max($x, $xt + 0.4)}] $y2
        set c [expr {($y1 + $y2) / 2.0}]
        set h [expr {max(0.2, abs($y2 - $y1) / 2.0 - 0.05)}]
        apply $rect via2 $xt [expr {$c - $h}] [expr {$xt + 0.4}] [expr {$c + $h}]
        if {![dict exists $ttop $net] || [dict get $ttop $net] < $c + $h} {
            dict set ttop $net [expr {$c + $h}]
        }
    }}

    #==========================================================================
    # Floorplan
    #==========================================================================
    set width  38.7
    set height 32.6
    set ya     12.0      ;# P/N axis of the reset gates and the CMFB
    set xn     2.7       ;# tgate NMOS centre
    set xp     6.6       ;# tgate PMOS centre
    set xc     28.7      ;# left edge of the MIM column
    set xl     26.4      ;# via3 landings of the CMC and RB top plates
    set home   [cellname list window]
    set pins   [dict create]
    set ttop   [dict create]
    set trunk  {VSS 10.5  VDD 11.4  PH1E 12.3  PH1EB 13.2  VCM 14.1
                PH1 15.0  PH1B 15.9  PH2E 16.8  PH2EB 17.7  VBCM 18.6}

    #==========================================================================
    # Transmission gates
    #==========================================================================
    # XTPN and XRSN are drawn flipped, so each P/N pair is a mirror image and
    # the equal nets (VCM, gate lines) face each other across the pair.
    # The top-plate gates take 6 um fingers (24/48): their resistance as PH1E
    # falls sets the array's lag behind the input at the sampling instant.
    foreach {yc a en enb flip w} {
        -2.7  OUTN  PH1   PH1B   1  4
         2.7  OUTP  PH1   PH1B   0  4
         9.1  TOPN  PH1E  PH1EB  1  6
        16.5  TOPP  PH1E  PH1EB  0  6
    } {
        set y [expr {$ya + $yc}]
        set f [expr {$flip ? -1 : 1}]
        set h [expr {$w / 2.0}]
        apply $device nfet $w 4 $xn $y
        apply $device pfet $w 8 $xp $y

        # gate bars, joined at the outer side
        foreach side {1 -1} {
            apply $rect m1 [expr {$xn - 1.57}] [expr {$y + $side*($h + 0.16)}] \
                           [expr {$xn + 0.865}] [expr {$y + $side*($h + 0.46)}]
            apply $rect m1 [expr {$xp - 1.825}] [expr {$y + $side*($h + 0.205)}] \
                           [expr {$xp + 2.5}] [expr {$y + $side*($h + 0.505)}]
        }
        apply $rect m1 [expr {$xn - 1.57}] [expr {$y - $h - 0.46}] [expr {$xn - 1.27}] [expr {$y + $h + 0.46}]
        apply $rect m1 [expr {$xp + 2.2}] [expr {$y - $h - 0.505}] [expr {$xp + 2.5}] [expr {$y + $h + 0.505}]
        apply $rect via1 [expr {$xn - 1.45}] [expr {$y + $f*($h + 0.16)}] [expr {$xn - 1.15}] [expr {$y + $f*($h + 0.46)}]
        apply $rect via1 [expr {$xp + 2.1}] [expr {$y - $f*($h + 0.205)}] [expr {$xp + 2.4}] [expr {$y - $f*($h + 0.505)}]
        apply $tie $en  [expr {$y + $f*($h + 0.16)}] [expr {$y + $f*($h + 0.56)}] [expr {$xn - 1.57}]
        apply $tie $enb [expr {$y - $f*($h + 0.16)}] [expr {$y - $f*($h + 0.56)}] [expr {$xp + 2.0}]

        # source/drain buses, A on the EN side
        set alo [expr {$y + $f*0.45}] ; set ahi [expr {$y + $f*1.55}]
        set blo [expr {$y - $f*0.45}] ; set bhi [expr {$y - $f*1.55}]
        foreach {xd n} [list $xn 2 $xp 4] {
            for {set k 0} {$k <= 2*$n} {incr k} {
                set xs [expr {$xd + 0.48*($k - $n)}]
                if {$k % 2} {set lo $alo ; set hi $ahi} {set lo $blo ; set hi $bhi}
                apply $rect via1 [expr {$xs - 0.13}] [expr {$lo + $f*0.05}] \
                                 [expr {$xs + 0.13}] [expr {$hi - $f*0.05}]
            }
        }
        apply $tie VCM $blo $bhi [expr {$xn - 1.09}]
        if {[string match TOP* $a]} {
            apply $rect m2 0.55 $alo [expr {$xp + 1.57}] $ahi
        } {
            apply $rect m2 0.55 $alo [expr {$xc - 0.45}] $ahi
            apply $rect via2 [expr {$xc - 0.85}] [expr {$alo + $f*0.05}] \
                             [expr {$xc - 0.45}] [expr {$ahi - $f*0.05}]
        }

        # left-edge pin
        # The TOPP pin runs on up to the top edge, so the cell outline is the
        # block box. The TOPN pin gets the same length added downward to keep
        # the two top plates balanced.
        set plo [expr {min($alo, $ahi)}]
        set phi [expr {max($alo, $ahi)}]
        set ext [expr {$height - $ya - 18.05}]
        if {$a eq "TOPP"} {set phi $height}
        if {$a eq "TOPN"} {set plo [expr {$plo - $ext}]}
        apply $rect via2 0.6 [expr {$alo + $f*0.05}] 1.0 [expr {$ahi - $f*0.05}]
        apply $rect m3 0 $plo 1.05 $phi
        apply $pin $a m3 0 $plo 1.05 $phi
        if {[string match TOP* $a]} {
            apply $rect via3 0.6 [expr {$alo + $f*0.05}] 1.0 [expr {$ahi - $f*0.05}]
            apply $rect m4 0 $plo 1.05 $phi
            apply $pin $a m4 0 $plo 1.05 $phi
        }
    }

    # body ties and well of the gate column
    set tlo [expr {$ya - 4.9}] ; set thi [expr {$ya + 19.7}]
    foreach {diff cont xt rail} {psd psc 0.8 -7.2 nsd nsc 9.55 -7.8} {
        apply $rect $diff [expr {$xt - 0.25}] $tlo [expr {$xt + 0.25}] $thi
        apply $rect $cont [expr {$xt - 0.085}] [expr {$tlo + 0.2}] [expr {$xt + 0.085}] [expr {$thi - 0.2}]
        apply $rect li    [expr {$xt - 0.085}] [expr {$tlo + 0.1}] [expr {$xt + 0.085}] [expr {$thi - 0.1}]
        apply $rect mcon  [expr {$xt - 0.085}] [expr {$tlo + 0.2}] [expr {$xt + 0.085}] [expr {$thi - 0.2}]
        apply $rect m1    [expr {$xt - 0.145}] [expr {$ya + $rail - 0.1}] [expr {$xt + 0.145}] [expr {$thi - 0.1}]
        apply $rect via1  [expr {$xt - 0.13}] [expr {$ya + $rail}] [expr {$xt + 0.13}] [expr {$ya + $rail + 0.3}]
    }
    apply $rect nwell 4.2 [expr {$ya - 5.2}] 10.0 [expr {$ya + 20.0}]

    #==========================================================================
    # CMFB switches
    #==========================================================================
    # The P and N rows sit at the same distance from the axis, so RAP and RAN
    # (and OUTP and OUTN) pick up the same wiring. Every terminal rises on
    # met1 to a met2 track, given as an offset from the axis. PH1 and PH1B
    # lie on the axis side of the row and PH2E and PH2EB on the far side.
    foreach {s out ra rb} {1 OUTP RAP RBP  -1 OUTN RAN RBN} {
        set yr [expr {$ya + $s*7.2}]
        set track [dict create PH1 5.7 PH1B 6.3 VSS 6.9 VDD 7.5 $ra 8.1 $rb 8.7 \
                               VCM 9.3 VBCM 9.9 PH2E 10.5 PH2EB 11.1 CMCO 1.8 $out 3.7]
        set stubs {}

        # devices, gate pads rewired on li
        # The N row is not flipped, so there the drain and source nets are
        # swapped to keep the PH1 finger on the axis side.
        foreach {type x s0 s1 s2} [list pfet 21.06 VCM $ra $out \
                                        nfet 22.98 VCM $ra $out \
                                        nfet 24.90 VBCM $rb CMCO] {
            apply $device $type 0.42 2 $x $yr
            foreach side {1 -1} {
                apply $rect mcon [expr {$x - 0.7}] [expr {$yr + $side*0.3}] [expr {$x + 0.7}] [expr {$yr + $side*0.7}] erase
                apply $rect m1   [expr {$x - 0.7}] [expr {$yr + $side*0.3}] [expr {$x + 0.7}] [expr {$yr + $side*0.7}] erase
            }
            if {$s < 0} {lassign [list $s2 $s0] s0 s2}
            foreach net [list $s0 $s1 $s2] dx {-0.48 0 0.48} {
                lappend stubs $net [expr {$x + $dx}] [expr {$yr - 0.21}] [expr {$yr + 0.21}]
            }
        }
        foreach {type xa xb xg near far} {pfet 19.935 21.465 20.1  PH1B PH2EB
                                          nfet 22.575 25.305 23.94 PH1  PH2E} {
            set b [expr {$type eq "pfet" ? 0.445 : 0.40}]
            foreach net [list $near $far] dir [list [expr {-$s}] $s] {
                set lo [expr {$yr + $dir*$b}] ; set hi [expr {$yr + $dir*($b + 0.17)}]
                apply $rect li $xa $lo $xb $hi
                apply $rect li [expr {$xg - 0.165}] $lo [expr {$xg + 0.165}] $hi
                apply $rect mcon [expr {$xg - 0.085}] $lo [expr {$xg + 0.085}] $hi
                lappend stubs $net $xg [expr {min($lo, $hi) - 0.03}] [expr {max($lo, $hi) + 0.03}]
            }
        }

        # well and body ties
        apply $rect nwell 19.05 [expr {$yr - 0.75}] 21.91 [expr {$yr + 0.75}]
        foreach {diff cont xt net} {nsd nsc 19.5 VDD psd psc 26.1 VSS} {
            apply $rect $diff [expr {$xt - 0.25}] [expr {$yr - 0.3}] [expr {$xt + 0.25}] [expr {$yr + 0.3}]
            apply $rect $cont [expr {$xt - 0.085}] [expr {$yr - 0.085}] [expr {$xt + 0.085}] [expr {$yr + 0.085}]
            apply $rect li    [expr {$xt - 0.085}] [expr {$yr - 0.2}] [expr {$xt + 0.085}] [expr {$yr + 0.2}]
            apply $rect mcon  [expr {$xt - 0.085}] [expr {$yr - 0.085}] [expr {$xt + 0.085}] [expr {$yr + 0.085}]
            lappend stubs $net $xt [expr {$yr - 0.2}] [expr {$yr + 0.2}]
        }

        # stubs up to the tracks
        set span [dict create]
        foreach {net x lo hi} $stubs {
            set t1 [expr {$ya + $s*[dict get $track $net]}]
            set t2 [expr {$ya + $s*([dict get $track $net] + 0.3)}]
            apply $rect m1 [expr {$x - 0.145}] [expr {min($lo, $t1 - 0.06, $t2 - 0.06)}] \
                           [expr {$x + 0.145}] [expr {max($hi, $t1 + 0.06, $t2 + 0.06)}]
            apply $rect via1 [expr {$x - 0.13}] $t1 [expr {$x + 0.13}] $t2
            dict lappend span $net $x
        }

        # tracks, out to the trunks, plates and landings
        dict for {net xs} $span {
            set t1 [expr {$ya + $s*[dict get $track $net]}]
            set t2 [expr {$ya + $s*([dict get $track $net] + 0.3)}]
            set tc [expr {($t1 + $t2) / 2.0}]
            set xmin [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set xmax [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            apply $rect m2 $xmin $t1 $xmax $t2
            if {[dict exists $trunk $net]} {
                apply $tie $net $t1 $t2 $xmax
            } elseif {$net eq $ra} {
                apply $rect m2 $xmin $t1 [expr {$xc - 0.45}] $t2
                apply $rect via2 [expr {$xc - 0.85}] [expr {$tc - 0.2}] [expr {$xc - 0.45}] [expr {$tc + 0.2}]
            } elseif {$net eq $rb || $net eq "CMCO"} {
                apply $rect m2 $xmin $t1 [expr {$xl + 0.4}] $t2
                apply $rect m3 $xl [expr {$tc - 0.25}] [expr {$xl + 0.9}] [expr {$tc + 0.25}]
                apply $rect via2 $xl [expr {$tc - 0.2}] [expr {$xl + 0.4}] [expr {$tc + 0.2}]
                apply $rect via3 [expr {$xl + 0.45}] [expr {$tc - 0.2}] [expr {$xl + 0.85}] [expr {$tc + 0.2}]
                apply $rect m4 [expr {$xl + 0.4}] [expr {$tc - 0.25}] [expr {$xc + 0.25}] [expr {$tc + 0.25}]
            }
        }
    }

    # gate-column rails join the supply tracks below XRSN
    apply $rect m2 0.555 [expr {$ya - 7.2}] 10.9 [expr {$ya - 6.9}]
    apply $rect m2 9.305 [expr {$ya - 7.8}] 11.8 [expr {$ya - 7.5}]

    #==========================================================================
    # MIM capacitors
    #==========================================================================
    # The sense pairs (CMC to OUTP, CMC to OUTN) sit either side of the axis
    # and the refresh pairs outside them, mirrored, so OUTP and OUTN see the
    # same plate parasitics. Each pair shares one met3 bottom plate, which
    # lets the two top plates sit at capm spacing (capm.11 only applies to
    # unrelated met3).
    foreach s {1 -1} {
        foreach c0 {0.8 5.79} {
            set lo [expr {$ya + $s*$c0}] ; set hi [expr {$ya + $s*($c0 + 3.39)}]
            apply $rect m3 [expr {$xc - 0.9}] [expr {$lo - $s*0.2}] [expr {$xc + 7.82}] [expr {$hi + $s*0.2}]
            foreach dx {0 4.23} {
                apply $rect mimcap [expr {$xc + $dx}] $lo [expr {$xc + $dx + 3.39}] $hi
                apply $rect mimcc [expr {$xc + $dx + 0.2}] [expr {$lo + $s*0.2}] \
                                  [expr {$xc + $dx + 3.19}] [expr {$hi - $s*0.2}]
            }
            apply $rect m4 [expr {$xc + 0.195}] [expr {$lo + $s*0.195}] [expr {$xc + 7.425}] [expr {$hi - $s*0.195}]
        }
    }
    apply $rect m4 [expr {$xc + 0.195}] [expr {$ya - 3.995}] [expr {$xc + 7.425}] [expr {$ya + 3.995}]

    # CMCO out to the right edge
    apply $rect m4 [expr {$xc + 7.3}] [expr {$ya - 0.25}] 38.17 [expr {$ya + 0.25}]
    apply $rect via3 37.72 [expr {$ya - 0.2}] 38.12 [expr {$ya + 0.2}]
    apply $rect m3 37.72 [expr {$ya - 0.25}] $width [expr {$ya + 0.25}]
    apply $pin CMCO m3 37.72 [expr {$ya - 0.25}] $width [expr {$ya + 0.25}]

    #==========================================================================
    # Trunks, pinned at the bottom edge
    #==========================================================================
    dict for {net xt} $trunk {
        apply $rect m3 $xt 0 [expr {$xt + 0.4}] [dict get $ttop $net]
        apply $pin $net m3 $xt 0 [expr {$xt + 0.4}] 1.0
    }

    foreach cell [cellname list allcells] {
        if {[string match mdac1_cm_gen_* $cell]} {cellname delete $cell}
    }
    select clear
    return $pins
}

#==============================================================================
# Top cell
#==============================================================================

# The array sits at the bottom with its switch controls on the lower edge and
# the VCM gates and CMFB to its right beside the top-plate buses. The OTA lies
# above the array, turned so that its inputs face the buses: each top plate is
# labelled within a few microns of the OTA input it is joined to. VSS and VDD
# run as metal3 trunks along the bottom edge and metal2 risers on the right.

proc top_paint {layer x1 y1 x2 y2} {
  box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
  paint $layer
}

proc top_via2 {x y} {
  top_paint metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  top_paint metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  top_paint via2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc top_via4 {x y} {
  top_paint metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
  top_paint metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
  top_paint via4   [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

proc top_pin {pins net {index 0}} {lindex [dict get $pins $net] $index}

proc top_label {name rect} {
  lassign $rect layer x1 y1 x2 y2
  box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
  label $name c $layer
}

file delete -force mdac1.mag
load mdac1 -silent

#--- array and CMFB -------------------------------------------------------------
set array_y 5.0
set array [mdac1_array 0 $array_y]
set cm_x 102.5
set cm_y [expr {[lindex [top_pin $array TOPP] 4] - 32.6}]
set cm [mdac1_cm $cm_x $cm_y]

#--- OTA, turned a quarter counterclockwise -------------------------------------
# Drawn in a scratch cell and flattened in place; its left edge becomes the
# lower edge, so a pin (x, y) of the block lands at (ota_x - y, ota_y + x).
set ota_x 108.0
set ota_y [expr {$array_y + 74.4}]
load mdac1_ota_block -silent
set block [mdac1_ota 0 0]
load mdac1 -silent
flatten -doinplace [getcell mdac1_ota_block 270 child 0 0 parent ${ota_x}um ${ota_y}um]
cellname delete mdac1_ota_block
set ota [dict create]
dict for {net rects} $block {
  foreach rect $rects {
    lassign $rect layer x1 y1 x2 y2
    dict lappend ota $net [list $layer [expr {$ota_x - $y2}] [expr {$ota_y + $x1}] \
                                       [expr {$ota_x - $y1}] [expr {$ota_y + $x2}]]
  }
}

#--- top plates -----------------------------------------------------------------
# TOPP runs straight across to the gates on metal4 and rises to the OTA's SUMP
# pin. TOPN drops beside the gates' pins and crosses the TOPP bus on metal5 to
# the SUMN pin. No bottom-plate route lies under either.
lassign [top_pin $array TOPP] - - py1 - py2
top_paint metal4 98.4 $py1 [expr {$cm_x + 0.5}] $py2
lassign [top_pin $ota INN] - sx1 - sx2 -
set xp [expr {($sx1 + $sx2) / 2}]
top_paint metal4 [expr {$xp - 0.4}] $py1 [expr {$xp + 0.4}] [expr {$ota_y - 0.5}]
set topp_label [list metal4 [expr {$xp - 0.4}] [expr {$ota_y - 1.3}] [expr {$xp + 0.4}] [expr {$ota_y - 0.5}]]

lassign [top_pin $array TOPN] - - ny1 - ny2
lassign [top_pin $cm TOPN] - - my1 - my2
set ym [expr {($my1 + $my2) / 2}]
top_paint metal4 98.4 $ny1 100.8 $ny2
top_paint metal4 100.0 [expr {$ym - 0.5}] 100.8 $ny2
top_paint metal4 100.0 [expr {$ym - 0.5}] [expr {$cm_x + 0.5}] [expr {$ym + 0.5}]
lassign [top_pin $ota INP] - sx1 - sx2 -
set xn [expr {($sx1 + $sx2) / 2}]
set yb [expr {$ota_y - 1.2}]
top_via4 100.4 72.3
top_paint metal5 99.6 71.5 101.2 [expr {$yb + 0.8}]
top_paint metal5 [expr {$xn - 0.8}] [expr {$yb - 0.8}] 101.2 [expr {$yb + 0.8}]
top_via4 $xn $yb
set topn_label [list metal4 [expr {$xn - 0.8}] [expr {$yb - 0.8}] [expr {$xn + 0.8}] [expr {$yb + 0.8}]]

#--- outputs --------------------------------------------------------------------
# Both outputs rise on metal3 in the gap, OUTP nearer the array.
foreach net {OUTP OUTN} xv {100.0 101.2} {
  lassign [top_pin $array $net] - - ay1 - ay2
  lassign [top_pin $cm $net] - - cy1 - cy2
  set yc [expr {($cy1 + $cy2) / 2}]
  top_paint metal3 98.4 $ay1 [expr {$xv + 0.4}] $ay2
  top_paint metal3 $xv $ay1 [expr {$xv + 0.4}] [expr {$yc + 0.4}]
  top_paint metal3 $xv [expr {$yc - 0.4}] [expr {$cm_x + 0.5}] [expr {$yc + 0.4}]
}

#--- supplies -------------------------------------------------------------------
set right_x 145.6
set trunk {VSS 1.3 VDD 2.7}
dict for {net yt} $trunk {
  top_paint metal3 0.5 [expr {$yt - 0.3}] [expr {$right_x + 1.9}] [expr {$yt + 0.3}]
}

# array: its supply pins drop to the trunks, every other pin to the edge
dict for {net rects} $array {
  if {$net in {TOPP TOPN OUTP OUTN}} continue
  lassign [lindex $rects 0] layer x1 y1 x2 y2
  if {[dict exists $trunk $net]} {
    set yt [dict get $trunk $net]
    top_paint metal2 $x1 [expr {$yt - 0.25}] $x2 $y1
    top_via2 [expr {($x1 + $x2) / 2}] $yt
  } else {
    foreach rect $rects {
      lassign $rect layer x1 y1 x2 y2
      top_paint $layer $x1 0 $x2 $y1
    }
  }
}

# CMFB block: supply pins on its lower edge drop to the trunks on metal2
foreach net {VSS VDD} {
  lassign [top_pin $cm $net] layer x1 y1 x2 y2
  set xc [expr {($x1 + $x2) / 2}]
  set yt [dict get $trunk $net]
  top_paint metal2 [expr {$xc - 0.2}] $yt [expr {$xc + 0.2}] [expr {$y1 + 0.5}]
  top_via2 $xc [expr {$y1 + 0.5}]
  top_via2 $xc $yt
}

# OTA: its supply pins nearest the risers rise on metal2 and run right on metal3
foreach net {VSS VDD} xr [list $right_x [expr {$right_x + 1.2}]] yh {136.3 137.5} {
  set rect [lindex [lsort -real -index 3 [dict get $ota $net]] end]
  lassign $rect layer x1 y1 x2 y2
  set xc [expr {($x1 + $x2) / 2}]
  set yt [dict get $trunk $net]
  top_paint metal2 [expr {$xc - 0.15}] [expr {$y2 - 0.5}] [expr {$xc + 0.15}] $yh
  top_via2 $xc $yh
  top_paint metal3 $xc [expr {$yh - 0.3}] [expr {$xr + 0.4}] [expr {$yh + 0.3}]
  top_paint metal2 $xr $yt [expr {$xr + 0.4}] $yh
  top_via2 [expr {$xr + 0.2}] $yh
  top_via2 [expr {$xr + 0.2}] $yt
}

#--- ports ----------------------------------------------------------------------
dict for {net rects} $array {
  if {[dict exists $trunk $net] || $net in {TOPP TOPN}} continue
  lassign [lindex $rects 0] layer x1 y1 x2 y2
  if {$layer eq "metal2" || $layer eq "met2"} {set y1 0}
  top_label $net [list $layer $x1 $y1 $x2 $y2]
}
top_label TOPP $topp_label
top_label TOPN $topn_label
foreach net {VCM VBCM CMCO PH1 PH1B PH1E PH1EB PH2E PH2EB} {
  top_label $net [top_pin $cm $net]
}
foreach {net port} {INP SUMN INN SUMP OUTP OAP OUTN OAN CMC CMCI VBN VBN VBP VBP VCN VCN VCP VCP VSN VSN VSP VSP} {
  top_label $port [top_pin $ota $net]
}
dict for {net yt} $trunk {
  top_label $net [list metal3 0.5 [expr {$yt - 0.3}] 2.0 [expr {$yt + 0.3}]]
}
port makeall

select top cell
puts "mdac1 bounding box (um): [lmap value [box values] {expr {$value * 0.005}}]"
save mdac1
gds write mdac1.gds
quit -noprompt
