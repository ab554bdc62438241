* Behavioural inverted-ring-oscillator TDC
* The ring phase is integrated in states, forward from Start to Stop and
* backward for the rest of the cycle, and coded exactly as the transistor
* TDC codes it: node levels and two Gray turn counters, sampled the Stop
* window after Start as the transistor TDC's samplers close, so a Stop within
* that window is read in the earlier cycle and a masked cycle reads exactly
* Ts/Tst. The state time is the deck's parameter behaviour_tst, equal both
* ways, and the window is behaviour_stop_window.
.subckt tdc start stop stop_mask phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 turns_a0 turns_a1 turns_a2 turns_a3 turns_a4 turns_b0 turns_b1 turns_b2 turns_b3 turns_b4 vdd vss

* Take the edges into the digital domain
Aedges [start stop stop_mask] [start_d stop_d mask_d] tdc_edge
.model tdc_edge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
Ahigh high_d tdc_high
.model tdc_high d_pullup

* Set forward on Start, and backward on a short pulse from every unmasked Stop
Agate [stop_d ~mask_d] stop_gated_d tdc_and
.model tdc_and d_and(rise_delay=1e-12 fall_delay=1e-12)
Alate stop_gated_d stop_late_d tdc_delay
.model tdc_delay d_buffer(rise_delay=5e-12 fall_delay=5e-12)
Apulse [stop_gated_d ~stop_late_d] stop_pulse_d tdc_and
Amode high_d start_d NULL stop_pulse_d forward_d forward_n tdc_mode
.model tdc_mode d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
Amode_level [forward_d] [forward] tdc_level
.model tdc_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)

* Integrate the ring phase in states
Bvelocity velocity vss V = (2*v(forward)-1)/{behaviour_tst}
Bring vss ring_phase I=v(velocity)
Cring ring_phase vss 1 ic=0.3
Bstate state vss V = floor(v(ring_phase))

* Code the node levels and the turn counters
Bnode0 node0 vss V = u(10.5 - ((v(state)-1) - 22*floor((v(state)-1)/22)))
Bnode1 node1 vss V = (1 - u(10.5 - ((v(state)-2) - 22*floor((v(state)-2)/22))))
Bnode2 node2 vss V = u(10.5 - ((v(state)-3) - 22*floor((v(state)-3)/22)))
Bnode3 node3 vss V = (1 - u(10.5 - ((v(state)-4) - 22*floor((v(state)-4)/22))))
Bnode4 node4 vss V = u(10.5 - ((v(state)-5) - 22*floor((v(state)-5)/22)))
Bnode5 node5 vss V = (1 - u(10.5 - ((v(state)-6) - 22*floor((v(state)-6)/22))))
Bnode6 node6 vss V = u(10.5 - ((v(state)-7) - 22*floor((v(state)-7)/22)))
Bnode7 node7 vss V = (1 - u(10.5 - ((v(state)-8) - 22*floor((v(state)-8)/22))))
Bnode8 node8 vss V = u(10.5 - ((v(state)-9) - 22*floor((v(state)-9)/22)))
Bnode9 node9 vss V = (1 - u(10.5 - ((v(state)-10) - 22*floor((v(state)-10)/22))))
Bnode10 node10 vss V = u(10.5 - ((v(state)-11) - 22*floor((v(state)-11)/22)))
Bcount_a count_a vss V = ((floor((v(ring_phase)-1)/22)+5) - 32*floor((floor((v(ring_phase)-1)/22)+5)/32))
Bbit_a0 bit_a0 vss V = (floor(v(count_a)/1) - 2*floor(v(count_a)/2))
Bbit_a1 bit_a1 vss V = (floor(v(count_a)/2) - 2*floor(v(count_a)/4))
Bbit_a2 bit_a2 vss V = (floor(v(count_a)/4) - 2*floor(v(count_a)/8))
Bbit_a3 bit_a3 vss V = (floor(v(count_a)/8) - 2*floor(v(count_a)/16))
Bbit_a4 bit_a4 vss V = (floor(v(count_a)/16) - 2*floor(v(count_a)/32))
Bgray_a0 gray_a0 vss V = v(bit_a0) + v(bit_a1) - 2*v(bit_a0)*v(bit_a1)
Bgray_a1 gray_a1 vss V = v(bit_a1) + v(bit_a2) - 2*v(bit_a1)*v(bit_a2)
Bgray_a2 gray_a2 vss V = v(bit_a2) + v(bit_a3) - 2*v(bit_a2)*v(bit_a3)
Bgray_a3 gray_a3 vss V = v(bit_a3) + v(bit_a4) - 2*v(bit_a3)*v(bit_a4)
Bgray_a4 gray_a4 vss V = v(bit_a4)
Bcount_b count_b vss V = ((floor((v(ring_phase)-13)/22)+17) - 32*floor((floor((v(ring_phase)-13)/22)+17)/32))
Bbit_b0 bit_b0 vss V = (floor(v(count_b)/1) - 2*floor(v(count_b)/2))
Bbit_b1 bit_b1 vss V = (floor(v(count_b)/2) - 2*floor(v(count_b)/4))
Bbit_b2 bit_b2 vss V = (floor(v(count_b)/4) - 2*floor(v(count_b)/8))
Bbit_b3 bit_b3 vss V = (floor(v(count_b)/8) - 2*floor(v(count_b)/16))
Bbit_b4 bit_b4 vss V = (floor(v(count_b)/16) - 2*floor(v(count_b)/32))
Bgray_b0 gray_b0 vss V = v(bit_b0) + v(bit_b1) - 2*v(bit_b0)*v(bit_b1)
Bgray_b1 gray_b1 vss V = v(bit_b1) + v(bit_b2) - 2*v(bit_b1)*v(bit_b2)
Bgray_b2 gray_b2 vss V = v(bit_b2) + v(bit_b3) - 2*v(bit_b2)*v(bit_b3)
Bgray_b3 gray_b3 vss V = v(bit_b3) + v(bit_b4) - 2*v(bit_b3)*v(bit_b4)
Bgray_b4 gray_b4 vss V = v(bit_b4)

* Sample everything the Stop window after Start
Asample start_d sample_d tdc_sample_delay
.model tdc_sample_delay d_buffer(rise_delay={behaviour_stop_window} fall_delay={behaviour_stop_window})
Alevels [node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 gray_a0 gray_a1 gray_a2 gray_a3 gray_a4 gray_b0 gray_b1 gray_b2 gray_b3 gray_b4] [node0_d node1_d node2_d node3_d node4_d node5_d node6_d node7_d node8_d node9_d node10_d gray_a0_d gray_a1_d gray_a2_d gray_a3_d gray_a4_d gray_b0_d gray_b1_d gray_b2_d gray_b3_d gray_b4_d] tdc_bit
.model tdc_bit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
Aflop_phase0 node0_d sample_d NULL NULL phase0_d phase0_n tdc_flop
Aflop_phase1 node1_d sample_d NULL NULL phase1_d phase1_n tdc_flop
Aflop_phase2 node2_d sample_d NULL NULL phase2_d phase2_n tdc_flop
Aflop_phase3 node3_d sample_d NULL NULL phase3_d phase3_n tdc_flop
Aflop_phase4 node4_d sample_d NULL NULL phase4_d phase4_n tdc_flop
Aflop_phase5 node5_d sample_d NULL NULL phase5_d phase5_n tdc_flop
Aflop_phase6 node6_d sample_d NULL NULL phase6_d phase6_n tdc_flop
Aflop_phase7 node7_d sample_d NULL NULL phase7_d phase7_n tdc_flop
Aflop_phase8 node8_d sample_d NULL NULL phase8_d phase8_n tdc_flop
Aflop_phase9 node9_d sample_d NULL NULL phase9_d phase9_n tdc_flop
Aflop_phase10 node10_d sample_d NULL NULL phase10_d phase10_n tdc_flop
Aflop_turns_a0 gray_a0_d sample_d NULL NULL turns_a0_d turns_a0_n tdc_flop
Aflop_turns_a1 gray_a1_d sample_d NULL NULL turns_a1_d turns_a1_n tdc_flop
Aflop_turns_a2 gray_a2_d sample_d NULL NULL turns_a2_d turns_a2_n tdc_flop
Aflop_turns_a3 gray_a3_d sample_d NULL NULL turns_a3_d turns_a3_n tdc_flop
Aflop_turns_a4 gray_a4_d sample_d NULL NULL turns_a4_d turns_a4_n tdc_flop
Aflop_turns_b0 gray_b0_d sample_d NULL NULL turns_b0_d turns_b0_n tdc_flop
Aflop_turns_b1 gray_b1_d sample_d NULL NULL turns_b1_d turns_b1_n tdc_flop
Aflop_turns_b2 gray_b2_d sample_d NULL NULL turns_b2_d turns_b2_n tdc_flop
Aflop_turns_b3 gray_b3_d sample_d NULL NULL turns_b3_d turns_b3_n tdc_flop
Aflop_turns_b4 gray_b4_d sample_d NULL NULL turns_b4_d turns_b4_n tdc_flop
.model tdc_flop d_dff(clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
Aout [phase0_d phase1_d phase2_d phase3_d phase4_d phase5_d phase6_d phase7_d phase8_d phase9_d phase10_d turns_a0_d turns_a1_d turns_a2_d turns_a3_d turns_a4_d turns_b0_d turns_b1_d turns_b2_d turns_b3_d turns_b4_d] [phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 turns_a0 turns_a1 turns_a2 turns_a3 turns_a4 turns_b0 turns_b1 turns_b2 turns_b3 turns_b4] tdc_out
.model tdc_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.ends tdc
