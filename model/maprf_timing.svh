// maprf_timing.svh: read access of the maprf model as the sum of its stages. Included inside
// module maprf (model/maprf.sv); the stage parameters are module-level reals, filled for the
// corner CORNER by load_params() from the table `MAPRF_PARAMS (model/maprf_params.svh, written by
// the model bench benches/model/run.py from its block runs, unless the compile names another).
//
// Read access, falling CLK at the pin (VDD/2) to RD at VDD/2 at its load, the worse port (port A,
// whose sense amplifier is in the drawn column and carries its wiring):
//
//   t_access = t_wl + max(t_sac, 0) + t_s + t_dec + t_out
//
//   1. Clock to read wordline.  t_wl: falling CLK to the far read wordline at VDD/2 (clock buffer,
//      the timing chain's read pulse, the wordline driver and 16 cells' gates and wire).
//      t_sac: the far wordline at VDD/2 to SAC at VDD/2 (the SAC path matched to the wordline's).
//      A SAC that came before the wordline (t_sac < 0: a slow wordline) senses nothing until the
//      cell's current flows, so the decision starts from the later of the two.
//
//   2. Bitlines.  The cell draws i_cell from the read bitline on its 0 side. The two clamps (each
//      g_c to VDD) and the equalizer (g_eq between the bitlines) turn it into a differential
//        g_bl     = g_c + 2 g_eq                      (differential conductance of the bitlines)
//        dv_bl(t) = i_cell / g_bl * (1 - exp(-t / tau_bl)),   tau_bl = c_bl / g_bl
//      swing_mv() is dv_bl at SAC (t = t_sac) for one port alone (i_cell1, the larger current).
//
//   3. Sense decision.  SAC rises; after t_s the phase node S falls and the input switches join
//      the bitlines to the amplifier, whose differential input conductance g_in shares the cell's
//      current with the clamps and equalizer:
//        dv_in = i_cell / (g_bl + g_in),   di = g_in * dv_in    (differential input current)
//      The amplifier's nodes SO and SOB (capacitance c_so of the amplifier itself plus c_so_w of
//      the drawn column's wiring) start from VSS; di builds their difference, and the
//      cross-coupled pair regenerates it with its transconductance g_m = c_so / tau_r:
//        c     = c_so + c_so_w,   tau = c / g_m
//        t_dec = tau * ln(1 + c * v_sw / (tau * di)),   v_sw = VDD / 2
//      (the difference grows as (di / g_m) (exp(t / tau) - 1) and is decided at v_sw).
//
//   4. Latch and RD driver.  t_out: |SO - SOB| = VDD/2 to RD at VDD/2 at its load (the SR latch
//      listening while SAC is high and the RD inverter driving a flip-flop's D pin and wire).
//
// RD cannot change before the amplifier starts: rd_hold_ns() = t_wl + max(t_sac, 0) + t_s.
//
// Where each parameter comes from (the model bench's block runs at the corner, in benches/model/):
//   t_wl, t_sac              tests/cases/periph.sp: the periphery with its loads (schematic)
//   i_cell, i_cell1, g_c,    colchar.sp: the drawn column, extracted, with rf_bias and the chip-like
//   g_eq, c_bl                 IBIAS sink: port B's cell current (both ports on, and alone) and
//                              port A's bitline drops under the same cell (g_c = i_cell / (d1 + d2),
//                              g_bl = i_cell / (d1 - d2)); c_bl = tau_bl * g_bl from the split's rise
//   t_s, g_in, c_so, tau_r,  sensechar.sp: one rf_sense (schematic) with its bitlines held apart by
//   t_out                      20 mV: the phase delay, the differential current per volt, the node
//                              capacitance (the amplifier's current over SO's rate of rise), the
//                              decision time (tau_r solves the decision equation at that point)
//                              and the latch-and-driver delay
//   c_so_w                   the extracted netlist of rf_colcore: every capacitance on port A's SO
//                              and SOB, the mean of the two
`ifndef MAPRF_PARAMS
`define MAPRF_PARAMS "maprf_params.svh"
`endif

real vdd_v;       // supply, V
real t_wl_ns;     // falling CLK at the pin to the far read wordline at VDD/2, ns
real t_sac_ns;    // far read wordline at VDD/2 to SAC at VDD/2, ns
real i_cell_ua;   // cell read current, both ports on its row (the access case), uA
real i_cell1_ua;  // cell read current, one port alone (the swing case), uA
real g_c_ms;      // one clamp's conductance at the read's operating point, mS
real g_eq_ms;     // the equalizer's conductance, mS
real c_bl_ff;     // a read bitline's capacitance, fF
real t_s_ns;      // SAC at VDD/2 to S at VDD/2 (phase delay), ns
real g_in_ms;     // the amplifier's differential input conductance, mS
real c_so_ff;     // SO's (and SOB's) capacitance in the amplifier itself, fF
real c_so_w_ff;   // the drawn column's wiring on SO and SOB, fF
real tau_r_ns;    // regeneration time constant of the amplifier alone (c_so / g_m), ns
real t_out_ns;    // |SO - SOB| = VDD/2 to RD at VDD/2 at its load, ns

`include `MAPRF_PARAMS

// differential conductance of the read bitlines, mS
function real g_bl_ms();
  g_bl_ms = g_c_ms + 2.0 * g_eq_ms;
endfunction

// bitline differential at SAC, one port alone, mV (mS x mV = uA)
function real swing_mv();
  real tau_bl_ns;
  tau_bl_ns = c_bl_ff / g_bl_ms() * 1e-3;  // fF / mS = ps
  swing_mv = i_cell1_ua / g_bl_ms() * (1.0 - $exp(-t_sac_ns / tau_bl_ns));
endfunction

// differential input current of the amplifier, uA
function real di_ua();
  real dv_in_mv;
  dv_in_mv = i_cell_ua / (g_bl_ms() + g_in_ms);
  di_ua = g_in_ms * dv_in_mv;
endfunction

// sense decision, S falling to |SO - SOB| = VDD/2, ns
function real t_dec_ns();
  real c_ff, gm_ms, tau_ns, q_fc;
  c_ff   = c_so_ff + c_so_w_ff;
  gm_ms  = c_so_ff / (tau_r_ns * 1e3);     // fF / ps = mS
  tau_ns = c_ff / gm_ms * 1e-3;            // fF / mS = ps
  q_fc   = c_ff * vdd_v / 2.0;             // fF x V = fC
  t_dec_ns = tau_ns * $ln(1.0 + q_fc / (tau_ns * di_ua()));  // fC / (ns x uA) = 1
endfunction

function real access_ns();
  access_ns = t_wl_ns + (t_sac_ns > 0.0 ? t_sac_ns : 0.0) + t_s_ns + t_dec_ns() + t_out_ns;
endfunction

function real rd_hold_ns();
  rd_hold_ns = t_wl_ns + (t_sac_ns > 0.0 ? t_sac_ns : 0.0) + t_s_ns;
endfunction
