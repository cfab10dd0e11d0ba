# 6T bitcell for Magic, from the kit's MOS generators

namespace eval bitcell {
    # device sizes in um, as in cells/bitcell.spice
    variable pd_w 0.50
    variable pd_l 0.18
    variable pg_w 0.22
    variable pg_l 0.13
    variable pu_w 0.26
    variable pu_l 0.13

    # rules used in the placement (SG13G2 layout rules)
    variable grid 0.005
    variable diff_space 0.21
    variable cont 0.16
    variable cont_enclosure 0.07
    variable cont_to_diff 0.14
    variable poly_to_diff 0.07
    variable m1_space 0.18
    variable m1_wide_space 0.22
    variable m2_space 0.21
    variable via 0.20
    variable well_to_ndiff 0.31
    variable well_over_pdiff 0.31
    variable well_over_ntap 0.24
    variable fet_to_tap 0.33

    # tap and rail sizes at the cell's top and bottom edges
    variable rail 0.25
    variable tap_height 0.32
    variable tap_half_width 0.40
    variable tap_cont_low 0.09

    # Metal2 shield between the facing bitlines of mirrored columns. Without it a falling bitline
    # pulls its neighbour down by half its swing (9 fF of 18 fF), which halves the split of a
    # checkerboard read. The space is above the 0.21 um minimum to hold a bitline under 20 fF.
    variable shield 0.20
    variable shield_space 0.30
}

proc bitcell::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc bitcell::up {value} {
    variable grid
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

proc bitcell::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# a rectangle given by its centre and size
proc bitcell::patch {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Generates one device and returns its cell name with the extents that the placement needs,
# all measured on the generated cell, which is centred on its gate.
proc bitcell::device {kind w l} {
    variable cont
    set name [magic::gencell_makecell sg13g2::$kind w $w l $l nf 1 m 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1]
    set diffusion [expr {$kind eq "sg13_lv_nmos" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "sg13_lv_nmos" ? "ndc" : "pdc"}]
    load $name -silent
    set geometry [dict create name $name w $w l $l]
    foreach {key layer} [list diff $diffusion cont $contact poly poly m1 m1] {
        select top cell
        select area $layer
        lassign [select bbox] x1 y1 x2 y2
        dict set geometry $key [list $x1 $y1 $x2 $y2]
    }
    select clear
    lassign [dict get $geometry cont] x1 y1 x2 y2
    dict set geometry cont_x [expr {$x2 - $cont / 2.0}]
    dict set geometry cont_half [expr {$y2}]
    lassign [dict get $geometry diff] x1 y1 x2 y2
    dict set geometry diff_x $x2
    dict set geometry diff_y $y2
    lassign [dict get $geometry poly] x1 y1 x2 y2
    dict set geometry poly_y $y2
    return $geometry
}

# x on the left half, or its mirror image on the right half
proc bitcell::mx {x} {
    variable flip
    return [expr {$flip == 0 ? $x : $flip - $x}]
}

proc bitcell::place {geometry x y {orientation 0}} {
    getcell [dict get $geometry name] $orientation child 0 0 parent [snap $x]um [snap $y]um
}

# Draws the cell (no labels) and returns its plan: width, height and the places the array uses.
# The cell is mirrored about both axes in the array, so every structure on an edge is one half of a
# shared one: the ptap and VSS rail at the bottom, the ntap and VDDA rail at the top, and the bitline
# gaps at the sides.
proc bitcell::draw {name} {
    variable pd_w; variable pd_l; variable pg_w; variable pg_l; variable pu_w; variable pu_l
    variable diff_space; variable cont; variable cont_enclosure; variable cont_to_diff; variable poly_to_diff
    variable m1_space; variable m1_wide_space; variable m2_space; variable via
    variable well_to_ndiff; variable well_over_pdiff; variable well_over_ntap; variable fet_to_tap
    variable rail; variable tap_height; variable tap_half_width; variable tap_cont_low; variable shield
    variable shield_space

    # devices
    set pd [device sg13_lv_nmos $pd_w $pd_l]
    set pg [device sg13_lv_nmos $pg_w $pg_l]
    set pu [device sg13_lv_pmos $pu_w $pu_l]

    load $name -silent
    tech unlock *
    box values 0 0 0 0

    # columns, left half
    # the bitlines keep clear of the VSS shield that the array draws on every column edge
    set x_pg [up [expr {max($diff_space / 2.0 + [dict get $pg diff_x],
                            $shield / 2.0 + $shield_space + $via / 2.0 + [dict get $pg cont_x])}]]
    set x_bl [expr {$x_pg - [dict get $pg cont_x]}]
    set x_pd [up [expr {$x_pg + [dict get $pg diff_x] + $diff_space + [dict get $pd diff_x]}]]
    # the wordline via stack sits between the bitline and the Q stem on Metal2
    set pad_m2 0.30
    set need [expr {$x_bl + $via / 2.0 + 2 * $m2_space + $pad_m2 + $via / 2.0 + [dict get $pd cont_x]}]
    if {$x_pd < $need} {set x_pd [up $need]}
    set x_q [expr {$x_pd - [dict get $pd cont_x]}]
    set x_center [expr {$x_pd + [dict get $pd cont_x]}]
    set x_pu [expr {$x_center - [dict get $pu cont_x]}]
    set x_qu [expr {$x_pu - [dict get $pu cont_x]}]
    set x_wl [snap [expr {($x_bl + $x_q) / 2.0}]]
    set width [expr {2 * $x_center}]

    # rows
    set pad_m1 0.21
    set y_wl [up [expr {$rail + $m1_wide_space + $pad_m1 / 2.0}]]
    set poly_pad [expr {$cont + 2 * $cont_enclosure}]
    set y_n [up [expr {max($y_wl + $cont / 2.0 + $cont_to_diff + 0.01 + [dict get $pg diff_y],
                           $y_wl + $poly_pad / 2.0 + $poly_to_diff + 0.01 + [dict get $pg diff_y],
                           $y_wl + $pad_m1 / 2.0 + $m1_space + [dict get $pg cont_half],
                           $tap_height + $fet_to_tap + $pd_w / 2.0,
                           $tap_height + $fet_to_tap + $pg_w / 2.0)}]]
    set n_top [expr {$y_n + max([dict get $pd diff_y], [dict get $pg diff_y])}]
    set n_m1_top [expr {$y_n + max([dict get $pd cont_half], [dict get $pg cont_half])}]
    set y_low [up [expr {max($n_m1_top + $m1_space + $via / 2.0, $n_top + $cont_to_diff + $cont / 2.0,
                             $n_top + $poly_to_diff + $poly_pad / 2.0)}]]
    set y_high [expr {$y_low + 0.40}]
    set well_bottom [up [expr {$n_top + $well_to_ndiff}]]
    set y_p [up [expr {max($well_bottom + $well_over_pdiff + [dict get $pu diff_y],
                           $y_high + $cont_to_diff + $cont / 2.0 + [dict get $pu diff_y],
                           $y_high + $poly_to_diff + $poly_pad / 2.0 + [dict get $pu diff_y],
                           $y_high + 0.105 + $m1_space + 0.15)}]]
    set height [up [expr {max($y_p + $pu_w / 2.0 + $fet_to_tap + $tap_height,
                              $y_p + [dict get $pu diff_y] + $diff_space + $tap_height,
                              $y_p + 0.15 + $m1_space + $rail)}]]

    # transistors, matched pairs in one orientation
    place $pg $x_pg $y_n
    place $pd $x_pd $y_n
    place $pu $x_pu $y_p
    place $pd [expr {$width - $x_pd}] $y_n
    place $pg [expr {$width - $x_pg}] $y_n
    place $pu [expr {$width - $x_pu}] $y_p

    # both halves are drawn by one procedure, the right half as a mirror image
    foreach side {0 1} {
        variable flip [expr {$side ? $width : 0}]

        # gates of the inverter: poly from the pull-down up to the pull-up
        set l_gate [expr {max($pd_l, $pu_l)}]
        rect poly [mx [expr {$x_pd - $l_gate / 2.0}]] [expr {$y_n + [dict get $pd poly_y] - 0.01}] \
            [mx [expr {$x_pd + $l_gate / 2.0}]] [expr {$y_p - [dict get $pu poly_y] + 0.01}]

        # access gate down to the wordline contact
        set pg_bottom [expr {$y_n - [dict get $pg poly_y]}]
        rect poly [mx [expr {$x_pg - $pg_l / 2.0}]] [expr {$y_wl - $poly_pad / 2.0}] \
            [mx [expr {$x_pg + $pg_l / 2.0}]] [expr {$pg_bottom + 0.01}]
        rect poly [mx [expr {$x_pg - $pg_l / 2.0}]] [expr {$y_wl - $poly_pad / 2.0}] \
            [mx [expr {$x_wl + $poly_pad / 2.0}]] [expr {$y_wl + $poly_pad / 2.0}]
        patch pc [mx $x_wl] $y_wl $cont $cont
        patch m1 [mx $x_wl] $y_wl 0.44 $pad_m1
        patch v1 [mx $x_wl] $y_wl $via $via
        patch m2 [mx $x_wl] $y_wl $pad_m2 0.48
        patch v2 [mx $x_wl] $y_wl $via $via
        patch m3 [mx $x_wl] $y_wl 0.30 $via

        # bitline: via on the access device's outer contact, Metal2 over the full height
        patch m1 [mx $x_bl] $y_n 0.30 0.30
        patch v1 [mx $x_bl] $y_n $via $via
        rect m2 [mx [expr {$x_bl - $via / 2.0}]] 0 [mx [expr {$x_bl + $via / 2.0}]] $height

        # storage node: access and pull-down drains on Metal1, up to the pull-up drain on Metal2
        set x_qg [expr {$x_pg + [dict get $pg cont_x]}]
        rect m1 [mx [expr {$x_qg - 0.13}]] [expr {$y_n - $cont / 2.0}] [mx [expr {$x_q + 0.13}]] [expr {$y_n + $cont / 2.0}]
        patch v1 [mx $x_q] $y_n $via $via
        patch m1 [mx $x_qu] $y_p 0.30 0.30
        patch v1 [mx $x_qu] $y_p $via $via
        rect m2 [mx [expr {min($x_q, $x_qu) - $via / 2.0}]] [expr {$y_n - $via / 2.0 - 0.05}] \
            [mx [expr {max($x_q, $x_qu) + $via / 2.0}]] [expr {$y_p + $via / 2.0 + 0.05}]
    }

    # cross-coupling: Q (left) to the right gates on the upper track, QB (right) to the left gates on the lower one
    set x_gate_right [expr {$width - $x_pd}]
    set x_q_right [expr {$width - $x_q}]
    patch pc $x_gate_right $y_high $cont $cont
    patch poly $x_gate_right $y_high $poly_pad $poly_pad
    patch v1 $x_q $y_high $via $via
    patch m1 $x_q $y_high 0.30 0.21
    rect m1 $x_q [expr {$y_high - $cont / 2.0}] [expr {$x_gate_right + 0.13}] [expr {$y_high + $cont / 2.0}]
    patch pc $x_pd $y_low $cont $cont
    patch poly $x_pd $y_low $poly_pad $poly_pad
    patch v1 $x_q_right $y_low $via $via
    patch m1 $x_q_right $y_low 0.30 0.21
    rect m1 [expr {$x_pd - 0.13}] [expr {$y_low - $cont / 2.0}] $x_q_right [expr {$y_low + $cont / 2.0}]

    # wordline across the cell on Metal3
    rect m3 [expr {$x_wl - 0.15}] [expr {$y_wl - $via / 2.0}] [expr {$width - $x_wl + 0.15}] [expr {$y_wl + $via / 2.0}]

    # ptap and VSS rail on the bottom edge, joined to the pull-down sources
    rect psd [expr {$x_center - $tap_half_width}] 0 [expr {$x_center + $tap_half_width}] $tap_height
    rect psc [expr {$x_center - $cont / 2.0}] $tap_cont_low [expr {$x_center + $cont / 2.0}] [expr {$tap_cont_low + $cont}]
    rect m1 0 0 $width $rail
    rect m1 [expr {$x_center - 0.13}] 0 [expr {$x_center + 0.13}] $y_n

    # ntap and VDDA rail on the top edge, joined to the pull-up sources
    rect nwell 0 $well_bottom $width [expr {$height + $well_over_ntap}]
    rect nsd [expr {$x_center - $tap_half_width}] [expr {$height - $tap_height}] [expr {$x_center + $tap_half_width}] $height
    rect nsc [expr {$x_center - $cont / 2.0}] [expr {$height - $tap_cont_low - $cont}] [expr {$x_center + $cont / 2.0}] [expr {$height - $tap_cont_low}]
    rect m1 0 [expr {$height - $rail}] $width $height
    rect m1 [expr {$x_center - 0.13}] $y_p [expr {$x_center + 0.13}] $height

    return [dict create width $width height $height x_bl $x_bl x_wl $x_wl y_wl $y_wl x_center $x_center \
        y_n $y_n y_p $y_p q_x $x_q q_y $y_high qb_x $x_q_right qb_y $y_low qu_x $x_qu]
}
