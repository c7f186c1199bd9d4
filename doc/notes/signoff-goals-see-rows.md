# Project goals on bench figures were not measured

The first whole sign-off run failed its goals check. The stress bench's peaks for the array switches, varactors, footer and buffer inputs had been given as goals on figures such as stress.vgs_array_v, but a goal only sees the figures of the specification's rows (spec.stress_vgs and so on), so every goal read "measured no figure". The same run also failed on a pending row for the stretch row fom, which the sign-off only notes and never fails.

The peaks are now project rows in the sign-off configuration (stress_array, stress_varactor, stress_footer, stress_buffer, stress_pair_gate_drain), judged at every corner like the specification's rows, and the pending row for fom was removed. The model stays listed as a part not built.
