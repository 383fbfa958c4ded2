// =================================================================================================
// maprf_params.svh
// Model stage parameters, one entry a corner
// =================================================================================================
// Written by python3 benches/model/run.py --table RUN... from the model bench's runs. Do not
// edit by hand. Runs (signoff sim signoff/maprf.toml model --corner C, or signoff run):
//   tt: commit 29140c3
//   ss_cold: commit 29140c3
//   ff_hot: commit 29140c3
//   sf_cold: commit 29140c3
//   fs_hot: commit 29140c3
task load_params();
  case (CORNER)
    "tt": begin
      vdd_v = 1.2;
      t_wl_ns = 0.358003;
      t_sac_ns = 0.165598;
      i_cell_ua = 58.2768;
      i_cell1_ua = 69.0437;
      g_c_ms = 0.969114;
      g_eq_ms = 0.587019;
      c_bl_ff = 107.158;
      t_s_ns = 0.07;
      g_in_ms = 0.327983;
      c_so_ff = 8.16605;
      c_so_w_ff = 1.28642;
      tau_r_ns = 0.0752945;
      t_out_ns = 0.31511;
    end
    "ss_cold": begin
      vdd_v = 1.08;
      t_wl_ns = 0.616568;
      t_sac_ns = 0.236971;
      i_cell_ua = 32.9817;
      i_cell1_ua = 39.716;
      g_c_ms = 0.8336;
      g_eq_ms = 0.456286;
      c_bl_ff = 139.694;
      t_s_ns = 0.14;
      g_in_ms = 0.335485;
      c_so_ff = 6.15972;
      c_so_w_ff = 1.28642;
      tau_r_ns = 0.701605;
      t_out_ns = 0.539711;
    end
    "ff_hot": begin
      vdd_v = 1.32;
      t_wl_ns = 0.242178;
      t_sac_ns = 0.131435;
      i_cell_ua = 81.0908;
      i_cell1_ua = 95.9116;
      g_c_ms = 1.17005;
      g_eq_ms = 0.76372;
      c_bl_ff = 80.9246;
      t_s_ns = 0.04;
      g_in_ms = 0.408199;
      c_so_ff = 10.2927;
      c_so_w_ff = 1.28642;
      tau_r_ns = 0.0339651;
      t_out_ns = 0.21541;
    end
    "sf_cold": begin
      vdd_v = 1.08;
      t_wl_ns = 0.440735;
      t_sac_ns = 0.193385;
      i_cell_ua = 37.8761;
      i_cell1_ua = 45.7952;
      g_c_ms = 1.04079;
      g_eq_ms = 0.61166;
      c_bl_ff = 113.205;
      t_s_ns = 0.1;
      g_in_ms = 0.377385;
      c_so_ff = 6.25145;
      c_so_w_ff = 1.28642;
      tau_r_ns = 0.200236;
      t_out_ns = 0.409668;
    end
    "fs_hot": begin
      vdd_v = 1.08;
      t_wl_ns = 0.472759;
      t_sac_ns = 0.217252;
      i_cell_ua = 45.5643;
      i_cell1_ua = 55.3252;
      g_c_ms = 0.908805;
      g_eq_ms = 0.447664;
      c_bl_ff = 108.248;
      t_s_ns = 0.075;
      g_in_ms = 0.266723;
      c_so_ff = 7.11478;
      c_so_w_ff = 1.28642;
      tau_r_ns = 0.116778;
      t_out_ns = 0.406587;
    end
    default: begin $display("maprf: no parameters for corner %s", CORNER); $finish(1); end
  endcase
endtask
