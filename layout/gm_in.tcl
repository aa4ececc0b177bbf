if {[info procs ::layout::gm_draw] eq ""} {
    source [file join [file dirname [info script]] gm_cell.tcl]
}

proc layout::gm_in {} {
    variable triode_length

    set kinds [dict create \
        sw_load  {pmos 8 0.13 0} \
        load_f   {pmos 4 0.5 0} \
        load_c   {pmos 6 0.5 0} \
        pair     {nmos 2.5 0.3 0} \
        deg      [list nmos 2 $triode_length 0] \
        tail     {nmos 5.76 0.5 0} \
        nrl      {nmos 0.6 3 0} \
        nrl_tail {nmos 1.2 2 0} \
        sw_n     {nmos 1 0.13 0} \
        sw_p     {pmos 1 0.13 1} \
        inv_n    {nmos 0.5 0.13 0} \
        inv_p    {pmos 1 0.13 1}]

    set rows {}
    lappend rows [gm_mirror {{dummy sw_load} {sw_load a 1} {sw_load b 1} {dummy load_c}
                             {load_cp a 1} {load_fn b 1} {load_cn b 1} {load_fp a 1}
                             {load_cp b 1} {load_fn a 1} {load_cn a 1} {load_fp b 1}}]
    lappend rows [list \
        {{pair_p a 2} {pair_n b 2} {pair_n a 2} {pair_p b 2} {nrl_p a 1} {nrl_n b 1}} \
        {{nrl_p b 1} {nrl_n a 1} {pair_p b 2} {pair_n a 2} {pair_n b 2} {pair_p a 2}}]
    lappend rows [gm_mirror {{deg_1 a 2} {deg_2 b 2} {deg_3 a 2} {deg_4 b 2}
                             {deg_1 b 2} {deg_2 a 2} {deg_3 b 2} {deg_4 a 2}}]
    lappend rows [list \
        {{tail a 2} {tail b 2} {nrl_tail a 1}} \
        {{nrl_tail b 1} {tail b 2} {tail a 2}}]
    lappend rows [gm_misc_row]

    return [gm_draw gm_in $kinds $rows 1.0]
}
