// =================================================================================================
// maprf_params.svh
// Model stage parameters, one entry a corner
// =================================================================================================
// Written by python3 benches/model/run.py --table RUN... from the model bench's runs. Do not
// edit by hand. Runs (signoff sim signoff/maprf.toml model --corner C):
//   tt: build/me/model
//   ss_cold: build/me/model
//   ff_hot: build/me/model
//   sf_cold: build/me/model
//   fs_hot: build/me/model
task load_params();
  case (CORNER)
    "tt": begin
      vdd_v = 1.2;
      t_wl_ns = 0.344494;
      t_sac_ns = 0.155982;
      i_cell_ua = 59.1052;
      i_cell1_ua = 69.5798;
      g_c_ms = 0.967423;
      g_eq_ms = 0.586364;
      c_bl_ff = 107.008;
      t_s_ns = 0.07;
      g_in_ms = 0.331942;
      c_so_ff = 8.15731;
      c_so_w_ff = 1.28632;
      tau_r_ns = 0.0793601;
      t_out_ns = 0.16;
    end
    "ss_cold": begin
      vdd_v = 1.08;
      t_wl_ns = 0.572691;
      t_sac_ns = 0.215797;
      i_cell_ua = 33.5522;
      i_cell1_ua = 40.0992;
      g_c_ms = 0.832406;
      g_eq_ms = 0.45574;
      c_bl_ff = 139.511;
      t_s_ns = 0.14;
      g_in_ms = 0.338115;
      c_so_ff = 6.15555;
      c_so_w_ff = 1.28632;
      tau_r_ns = 0.768537;
      t_out_ns = 0.275;
    end
    "ff_hot": begin
      vdd_v = 1.32;
      t_wl_ns = 0.235664;
      t_sac_ns = 0.125565;
      i_cell_ua = 82.1893;
      i_cell1_ua = 96.6005;
      g_c_ms = 1.167;
      g_eq_ms = 0.762965;
      c_bl_ff = 80.7879;
      t_s_ns = 0.04;
      g_in_ms = 0.41128;
      c_so_ff = 10.2836;
      c_so_w_ff = 1.28632;
      tau_r_ns = 0.034086;
      t_out_ns = 0.115;
    end
    "sf_cold": begin
      vdd_v = 1.08;
      t_wl_ns = 0.419243;
      t_sac_ns = 0.180616;
      i_cell_ua = 38.4967;
      i_cell1_ua = 46.2134;
      g_c_ms = 1.03939;
      g_eq_ms = 0.611106;
      c_bl_ff = 113.08;
      t_s_ns = 0.1;
      g_in_ms = 0.381284;
      c_so_ff = 6.24519;
      c_so_w_ff = 1.28632;
      tau_r_ns = 0.214451;
      t_out_ns = 0.21;
    end
    "fs_hot": begin
      vdd_v = 1.08;
      t_wl_ns = 0.449397;
      t_sac_ns = 0.202304;
      i_cell_ua = 46.3944;
      i_cell1_ua = 55.8873;
      g_c_ms = 0.907676;
      g_eq_ms = 0.447108;
      c_bl_ff = 108.114;
      t_s_ns = 0.075;
      g_in_ms = 0.269383;
      c_so_ff = 7.10719;
      c_so_w_ff = 1.28632;
      tau_r_ns = 0.127162;
      t_out_ns = 0.205;
    end
    default: begin $display("maprf: no parameters for corner %s", CORNER); $finish(1); end
  endcase
endtask
