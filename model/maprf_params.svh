// maprf_params.svh: the stage parameters of the maprf model (model/maprf_timing.svh), one
// entry a corner. Generated: `python3 benches/model/run.py --table RUN...` copies each corner's
// entry from the model bench's block runs in the signoff run folders RUN; do not edit by hand.
// Taken from the model bench's runs (`signoff sim signoff/maprf.toml model --corner C`):
//   tt: build/work/M/model_tt
//   ss_cold: build/work/M/model_ss_cold
//   ff_hot: build/work/M/model_ff_hot
//   sf_cold: build/work/M/model_sf_cold
//   fs_hot: build/work/M/model_fs_hot
task load_params();
  case (CORNER)
    "tt": begin
      vdd_v = 1.2;
      t_wl_ns = 0.343425;
      t_sac_ns = 0.155864;
      i_cell_ua = 59.1132;
      i_cell1_ua = 69.5798;
      g_c_ms = 0.962141;
      g_eq_ms = 0.347467;
      c_bl_ff = 82.8538;
      t_s_ns = 0.07;
      g_in_ms = 0.330919;
      c_so_ff = 8.16872;
      c_so_w_ff = 6.25772;
      tau_r_ns = 0.0791359;
      t_out_ns = 0.16;
    end
    "ss_cold": begin
      vdd_v = 1.08;
      t_wl_ns = 0.572205;
      t_sac_ns = 0.215874;
      i_cell_ua = 33.5561;
      i_cell1_ua = 40.0992;
      g_c_ms = 0.828749;
      g_eq_ms = 0.268772;
      c_bl_ff = 109.303;
      t_s_ns = 0.14;
      g_in_ms = 0.33789;
      c_so_ff = 6.15543;
      c_so_w_ff = 6.25772;
      tau_r_ns = 0.76669;
      t_out_ns = 0.275;
    end
    "ff_hot": begin
      vdd_v = 1.32;
      t_wl_ns = 0.233989;
      t_sac_ns = 0.12508;
      i_cell_ua = 82.202;
      i_cell1_ua = 96.6005;
      g_c_ms = 1.1609;
      g_eq_ms = 0.453405;
      c_bl_ff = 58.0917;
      t_s_ns = 0.04;
      g_in_ms = 0.397389;
      c_so_ff = 6.92365;
      c_so_w_ff = 6.25772;
      tau_r_ns = 0.0403865;
      t_out_ns = 0.11;
    end
    "sf_cold": begin
      vdd_v = 1.08;
      t_wl_ns = 0.41866;
      t_sac_ns = 0.1807;
      i_cell_ua = 38.5008;
      i_cell1_ua = 46.2134;
      g_c_ms = 1.03566;
      g_eq_ms = 0.362485;
      c_bl_ff = 105.638;
      t_s_ns = 0.1;
      g_in_ms = 0.38093;
      c_so_ff = 6.24523;
      c_so_w_ff = 6.25772;
      tau_r_ns = 0.214148;
      t_out_ns = 0.21;
    end
    "fs_hot": begin
      vdd_v = 1.08;
      t_wl_ns = 0.448596;
      t_sac_ns = 0.202336;
      i_cell_ua = 46.4021;
      i_cell1_ua = 55.8873;
      g_c_ms = 0.904064;
      g_eq_ms = 0.264628;
      c_bl_ff = 85.9992;
      t_s_ns = 0.075;
      g_in_ms = 0.269217;
      c_so_ff = 7.10637;
      c_so_w_ff = 6.25772;
      tau_r_ns = 0.12711;
      t_out_ns = 0.205;
    end
    default: begin $display("maprf: no parameters for corner %s", CORNER); $finish(1); end
  endcase
endtask
