# ============================================================================
# sticks.tcl   Stick diagrams of the hand-placed cells
# ============================================================================

# Each stick gives the row levels, the device chains (first node x, N and P
# width and centre, column devices as {P N}) and every wire, via, poly
# contact, poly bar and pin. Rows of routes:
#   m1   NET X1 Y1 X2 Y2 ?WIDTH?   centre line, horizontal or vertical
#   m1r  NET X1 Y1 X2 Y2           plain Metal1 rectangle
#   m2   NET X Y1 Y2               vertical jumper between two vias
#   via  NET X Y ?NODE? ?GROW?     Via1; NODE is the diffusion node it sits on,
#                                  GROW the side its pad grows to for area
#   pc   NET X Y                   poly contact
#   poly NET X1 Y1 X2 Y2           poly rectangle
#   pin  NET X1 Y1 X2 Y2           Metal1 pin rectangle
# A Y may be a level name. Nets a, b, a_n, b_n follow the user's inputs.

namespace eval ::brenk::sticks {
    variable stick [dict create]
}

# ----------------------------------------------------------------------------
# DPL C-element, two inputs, drive 1 (17 sites)
# ----------------------------------------------------------------------------

# The b strip is too narrow to hold a Via1, so b has pads on the free
# Metal2 tracks at 0.96 and 1.92. Pin a reaches up to 0.18 below the rail.

dict set ::brenk::sticks::stick dpl2_x1 {
    sites 17
    levels {B1 0.52 NP 0.925 C1 1.355 C2 1.72 C3 2.085 PP 2.49 T1 2.895
            T2 3.26 TA 2.92}
    chains {
        {x 0.39 n {0.40 0.925} p {0.36 2.49}
         columns {{MPib MNib} {MPia MNia} {MPn2 MNr2} {MPn1 MNr1}
                  {MPr2 MNn2} {MPr1 MNn1}}}
        {x 4.23 n {0.40 0.925} p {0.36 2.49}
         columns {{MPm1 MNm2} {MPm2 MNm1}}}
        {x 5.76 n {0.40 0.925} p {0.36 2.49}
         columns {{MPs MNs} {MPf MNf}}}
        {x 7.29 n {0.74 0.96} p {1.12 2.635}
         columns {{MPo MNo}}}
    }
    routes {
        {m1r VDD 0.77 2.37 1.03 3.78}
        {m1r VSS 0.77 0.00 1.03 1.04}
        {m1r VDD 6.14 2.37 6.40 3.78}
        {m1r VSS 6.14 0.00 6.40 1.04}
        {m1r VDD 7.16 2.37 7.42 3.78}
        {m1r VSS 7.16 0.00 7.42 1.04}

        {m1  nand 1.92 T2 5.25 T2}
        {m1  nand 1.92 PP 1.92 T2}
        {m1  nand 5.25 PP 5.25 T2}
        {m2  nand 2.88 NP T2}
        {via nand 2.88 NP 2.94 left}
        {via nand 2.88 T2}
        {m2  nand 4.32 NP T2}
        {via nand 4.32 NP 4.23}
        {via nand 4.32 T2}

        {m1  nor 2.94 T1 4.23 T1}
        {m1  nor 2.94 PP 2.94 T1}
        {m1  nor 4.23 PP 4.23 T1}
        {m1  nor 1.92 B1 5.25 B1}
        {m1  nor 1.92 B1 1.92 NP}
        {m1  nor 5.25 B1 5.25 NP}
        {m2  nor 3.84 B1 T1}
        {via nor 3.84 B1}
        {via nor 3.84 T1}
        {m1r nor 3.695 2.79 4.31 2.975}

        {m2  a_n 1.44 NP PP}
        {via a_n 1.44 NP 1.41 down}
        {via a_n 1.44 PP 1.41 left}
        {via a_n 1.44 C2}
        {m2  a_n 3.36 NP PP}
        {via a_n 3.36 NP 3.45}
        {via a_n 3.36 PP 3.45}
        {via a_n 3.36 C2}
        {m1  a_n 1.44 C2 3.36 C2}
        {pc  a_n 2.175 C2}

        {m2  b_n 0.48 NP PP}
        {via b_n 0.48 NP 0.39}
        {via b_n 0.48 PP 0.39}
        {via b_n 0.48 C1}
        {m2  b_n 2.40 NP PP}
        {via b_n 2.40 NP 2.43 left}
        {via b_n 2.40 PP 2.43 up}
        {via b_n 2.40 C1}
        {m1  b_n 0.48 C1 2.685 C1}
        {pc  b_n 2.685 C1}

        {m1  b 0.645 C3 3.195 C3}
        {pc  b 0.645 C3}
        {pc  b 3.195 C3}
        {pin b 0.515 2.005 3.325 2.165}
        {m1r b 0.815 1.615 1.105 2.19}
        {m1r b 1.775 1.98 2.065 2.19}

        {poly a 1.09 2.77 1.73 3.07}
        {pc  a 1.41 TA}
        {pin a 1.21 2.84 1.66 3.38}

        {m2  x 4.80 NP PP}
        {via x 4.80 NP 4.74 right}
        {via x 4.80 PP 4.74 up}
        {via x 4.80 C2}
        {m1  x 4.80 C2 7.03 C2}
        {poly x 6.46 1.555 7.61 1.855}
        {pc  x 7.03 C2}

        {m2  sn 5.76 NP PP}
        {via sn 5.76 NP 5.76 down}
        {via sn 5.76 PP 5.76 up}
        {via sn 5.76 C1}
        {m1  sn 4.485 C1 5.76 C1}
        {pc  sn 4.485 C1}

        {m2  qi 6.72 NP PP}
        {via qi 6.72 NP 6.78 down}
        {via qi 6.72 PP 6.78 up}
        {m1  qi 6.78 C3 6.78 PP}
        {m1  qi 4.995 C3 6.78 C3}
        {pc  qi 4.995 C3}
        {pc  qi 6.015 C3}

        {m1r q 7.67 1.04 7.93 2.37}
        {pin q 7.575 1.44 7.93 1.965}
    }
}

proc ::brenk::sticks::get {key} {
    variable stick
    if {![dict exists $stick $key]} {
        ::brenk::fail "no stick diagram for $key"
    }
    return [dict get $stick $key]
}
