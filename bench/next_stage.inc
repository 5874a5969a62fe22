* NEXT STAGE
* 0.5 pF per side tracks the residue while p2e is high and is reset to 0.6 V while it is low, so
* every hold phase starts by sharing charge with it. Six comparator inputs add about 30 fF.
xnext_p_n vop p2e next_p 0 sg13_lv_nmos w=4u l=0.13u
xnext_p_p vop p2e_b next_p vdd sg13_lv_pmos w=8u l=0.13u
xnext_n_n von p2e next_n 0 sg13_lv_nmos w=4u l=0.13u
xnext_n_p von p2e_b next_n vdd sg13_lv_pmos w=8u l=0.13u
xnext_p_cap next_p 0 cap_cmim w=18.26u l=18.26u
xnext_n_cap next_n 0 cap_cmim w=18.26u l=18.26u
xnext_p_reset next_p p2e_b next_cm 0 sg13_lv_nmos w=2u l=0.13u
xnext_n_reset next_n p2e_b next_cm 0 sg13_lv_nmos w=2u l=0.13u
vnext_cm next_cm 0 0.6
xnext_p_comparators vop 0 cap_cmim w=4.47u l=4.47u
xnext_n_comparators von 0 cap_cmim w=4.47u l=4.47u
