// =================================================================================================
// maprf_timing.svh
// Read access of the maprf model, stage by stage
// =================================================================================================

// included in module maprf
`ifndef MAPRF_PARAMS
`define MAPRF_PARAMS "maprf_params.svh"
`endif

// --- stage parameters ----------------------------------------------------------------------------
// from the model bench's block runs at the corner (benches/model/, tests/cases/periph.sp)
real vdd_v;       // supply, V
real t_wl_ns;     // falling CLK to the far read wordline, ns (periph.sp)
real t_sac_ns;    // far read wordline to SAC, ns (periph.sp)
real i_cell_ua;   // cell current, both ports on its row, uA (colchar.sp)
real i_cell1_ua;  // cell current, one port alone, uA (colchar.sp)
real g_c_ms;      // one clamp, i_cell / (d1 + d2), mS (colchar.sp)
real g_eq_ms;     // equalizer, from g_bl = i_cell / (d1 - d2), mS (colchar.sp)
real c_bl_ff;     // read bitline, tau_bl * g_bl, fF (colchar.sp)
real t_s_ns;      // SAC to the phase node S, ns (sensechar.sp)
real g_in_ms;     // amplifier's differential input conductance, mS (sensechar.sp)
real c_so_ff;     // SO and SOB in the amplifier itself, fF (sensechar.sp)
real c_so_w_ff;   // drawn column's wiring on SO and SOB, fF (extracted rf_colcore)
real tau_r_ns;    // regeneration, c_so / g_m, ns (sensechar.sp, decision equation)
real t_out_ns;    // |SO - SOB| = VDD/2 to RD, slower port and direction, ns (outchar.sp)

`include `MAPRF_PARAMS

// --- bitlines ------------------------------------------------------------------------------------
// The clamps and the equalizer turn the cell current into a differential:
//   dv_bl(t) = i_cell / g_bl * (1 - exp(-t / tau_bl)),   tau_bl = c_bl / g_bl

// differential conductance, mS
function real g_bl_ms();
  g_bl_ms = g_c_ms + 2.0 * g_eq_ms;
endfunction

// differential at SAC, one port alone, mV (mS x mV = uA)
function real swing_mv();
  real tau_bl_ns;
  tau_bl_ns = c_bl_ff / g_bl_ms() * 1e-3;  // fF / mS = ps
  swing_mv = i_cell1_ua / g_bl_ms() * (1.0 - $exp(-t_sac_ns / tau_bl_ns));
endfunction

// --- sense decision ------------------------------------------------------------------------------
// After t_s the input switches join the bitlines to the amplifier, which shares the cell current
// with the clamps and the equalizer. SO and SOB start from VSS, and the cross-coupled pair
// regenerates their difference until it reaches VDD/2.
//   dv_in = i_cell / (g_bl + g_in),   di = g_in dv_in
//   t_dec = tau ln(1 + c v_sw / (tau di)),   c = c_so + c_so_w,   tau = c / g_m,   v_sw = VDD/2

// differential input current, uA
function real di_ua();
  real dv_in_mv;
  dv_in_mv = i_cell_ua / (g_bl_ms() + g_in_ms);
  di_ua = g_in_ms * dv_in_mv;
endfunction

// S falling to |SO - SOB| = VDD/2, ns
function real t_dec_ns();
  real c_ff, gm_ms, tau_ns, q_fc;
  c_ff   = c_so_ff + c_so_w_ff;
  gm_ms  = c_so_ff / (tau_r_ns * 1e3);     // fF / ps = mS
  tau_ns = c_ff / gm_ms * 1e-3;            // fF / mS = ps
  q_fc   = c_ff * vdd_v / 2.0;             // fF x V = fC
  t_dec_ns = tau_ns * $ln(1.0 + q_fc / (tau_ns * di_ua()));  // fC / (ns x uA) = 1
endfunction

// --- access --------------------------------------------------------------------------------------
// Falling CLK at the pin to RD at its load, both at VDD/2, on port A, which carries the drawn
// column's wiring. A SAC before the wordline (t_sac < 0) senses nothing until the cell current
// flows.
//   t_access = t_wl + max(t_sac, 0) + t_s + t_dec + t_out
function real access_ns();
  access_ns = t_wl_ns + (t_sac_ns > 0.0 ? t_sac_ns : 0.0) + t_s_ns + t_dec_ns() + t_out_ns;
endfunction

// RD cannot change before the amplifier starts
function real rd_hold_ns();
  rd_hold_ns = t_wl_ns + (t_sac_ns > 0.0 ? t_sac_ns : 0.0) + t_s_ns;
endfunction

// --- standby -------------------------------------------------------------------------------------
// t_wake: SLP's fall to the first rising CLK edge that may carry an access, the datasheet's rule.
// It covers VBP's settling after SLP falls, which includes rf_sleep's release of RSTI_N after the
// rails (tests/cases/wake.sp, 56 to 80 ns over the five corners), and the slice's standby bench
// reads every row right at it; the model takes it at every corner.
localparam real T_WAKE_NS = 100.0;
// The entry edge to RD leaving its word (RD through 90% of VDD) and to RD low (through VDD/2), as
// SLEEP's keeper pulls it down into a flip-flop's D pin and 30 fF. The standby bench on the
// extracted column (signoff sim signoff/maprf.toml standby --corner C, commit c5766ac): 3.93 ns
// at ff, 1.32 V, -20 C and 15.69 ns at ss_cold. Rows standby_rd_hold and standby_rd_low.
localparam real T_SLEEP_MIN_NS = 3.5;
localparam real T_SLEEP_MAX_NS = 17.0;
