.. csv-table::
   :header: process, temperature, supply, bench, figures, status, command
   :widths: 10, 6, 6, 8, 30, 14, 26

   tt,-40 C,1.62 V,function,"rejection_db 35.19 dB, startup_us 1.426 us, passband_db -1.382 dB, cm_offset_lo_mv 3.52, cm_offset_hi_mv -0.54",met,``signoff sim build/crossings/crossings.toml function --corner tt --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/tt_-40_1.62/function``
   tt,-40 C,1.62 V,headroom,"sat_margin_mv 22.65 mV, cm_offset_mv 11.22",met,``signoff sim build/crossings/crossings.toml headroom --corner tt --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/tt_-40_1.62/headroom``
   tt,-40 C,1.98 V,function,"rejection_db 35.03 dB, startup_us 1.398 us, passband_db -1.305 dB, cm_offset_lo_mv -1.79, cm_offset_hi_mv -5.17",met,``signoff sim build/crossings/crossings.toml function --corner tt --at temp=-40 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/tt_-40_1.98/function``
   tt,-40 C,1.98 V,headroom,"sat_margin_mv 28.71 mV, cm_offset_mv 5.18",met,``signoff sim build/crossings/crossings.toml headroom --corner tt --at temp=-40 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/tt_-40_1.98/headroom``
   tt,125 C,1.62 V,function,"rejection_db 36.35 dB, passband_db -2.678 dB, cm_offset_lo_mv 24.83, cm_offset_hi_mv -2.03",startup not measured,``signoff sim build/crossings/crossings.toml function --corner tt --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/tt_125_1.62/function``
   tt,125 C,1.62 V,headroom,"sat_margin_mv -1000 mV, cm_offset_mv 103.9",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner tt --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/tt_125_1.62/headroom``
   tt,125 C,1.98 V,function,"rejection_db 36.43 dB, passband_db -1.751 dB, cm_offset_lo_mv 22.75, cm_offset_hi_mv -6.52",startup not measured,``signoff sim build/crossings/crossings.toml function --corner tt --at temp=125 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/tt_125_1.98/function``
   tt,125 C,1.98 V,headroom,"sat_margin_mv -1000 mV, cm_offset_mv 109.5",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner tt --at temp=125 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/tt_125_1.98/headroom``
   "ss (res high, cap high)",-40 C,1.62 V,function,"rejection_db 35.87 dB, startup_us 1.634 us, passband_db -2.036 dB, cm_offset_lo_mv 5.66, cm_offset_hi_mv 0.98",met,``signoff sim build/crossings/crossings.toml function --corner ss --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ss_-40_1.62/function``
   "ss (res high, cap high)",-40 C,1.62 V,headroom,"sat_margin_mv 12.38 mV, cm_offset_mv 16.4",met,``signoff sim build/crossings/crossings.toml headroom --corner ss --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ss_-40_1.62/headroom``
   "ss (res high, cap high)",-40 C,1.98 V,function,"rejection_db 35.7 dB, startup_us 1.596 us, passband_db -1.907 dB, cm_offset_lo_mv 0.05, cm_offset_hi_mv -3.87",met,``signoff sim build/crossings/crossings.toml function --corner ss --at temp=-40 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/ss_-40_1.98/function``
   "ss (res high, cap high)",-40 C,1.98 V,headroom,"sat_margin_mv 12.19 mV, cm_offset_mv 9.52",met,``signoff sim build/crossings/crossings.toml headroom --corner ss --at temp=-40 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/ss_-40_1.98/headroom``
   "ss (res high, cap high)",125 C,1.62 V,function,"rejection_db 36.44 dB, passband_db -3.766 dB, cm_offset_lo_mv 32.36, cm_offset_hi_mv 0.37",startup not measured; function_passband missed,``signoff sim build/crossings/crossings.toml function --corner ss --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ss_125_1.62/function``
   "ss (res high, cap high)",125 C,1.62 V,headroom,"sat_margin_mv -1000 mV, cm_offset_mv 128.4",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner ss --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ss_125_1.62/headroom``
   "ss (res high, cap high)",125 C,1.98 V,function,"rejection_db 36.6 dB, passband_db -2.768 dB, cm_offset_lo_mv 29.93, cm_offset_hi_mv -4.77",startup not measured,``signoff sim build/crossings/crossings.toml function --corner ss --at temp=125 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/ss_125_1.98/function``
   "ss (res high, cap high)",125 C,1.98 V,headroom,"sat_margin_mv -1000 mV, cm_offset_mv 126.4",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner ss --at temp=125 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/ss_125_1.98/headroom``
   "ff (res low, cap low)",-40 C,1.62 V,function,"rejection_db 33.93 dB, startup_us 1.226 us, passband_db -0.886 dB, cm_offset_lo_mv 1.7, cm_offset_hi_mv -1.96",met,``signoff sim build/crossings/crossings.toml function --corner ff --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_-40_1.62/function``
   "ff (res low, cap low)",-40 C,1.62 V,headroom,"sat_margin_mv 8.61 mV, cm_offset_mv 7.63",met,``signoff sim build/crossings/crossings.toml headroom --corner ff --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_-40_1.62/headroom``
   "ff (res low, cap low)",-40 C,1.98 V,function,"rejection_db 33.79 dB, startup_us 1.203 us, passband_db -0.8384 dB, cm_offset_lo_mv -3.31, cm_offset_hi_mv -6.38",met,``signoff sim build/crossings/crossings.toml function --corner ff --at temp=-40 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/ff_-40_1.98/function``
   "ff (res low, cap low)",-40 C,1.98 V,headroom,"sat_margin_mv 42.75 mV, cm_offset_mv 6.38",met,``signoff sim build/crossings/crossings.toml headroom --corner ff --at temp=-40 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/ff_-40_1.98/headroom``
   "ff (res low, cap low)",125 C,1.62 V,function,"rejection_db 35.55 dB, startup_us 0.3638 us, passband_db -1.766 dB, cm_offset_lo_mv 17.99, cm_offset_hi_mv -11.46",met,``signoff sim build/crossings/crossings.toml function --corner ff --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_125_1.62/function``
   "ff (res low, cap low)",125 C,1.62 V,headroom,"sat_margin_mv -464.8 mV, cm_offset_mv 85.09",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner ff --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_125_1.62/headroom``
   "ff (res low, cap low)",125 C,1.98 V,function,"rejection_db 35.47 dB, startup_us 0.3674 us, passband_db -0.9706 dB, cm_offset_lo_mv 15.78, cm_offset_hi_mv -14.93",met,``signoff sim build/crossings/crossings.toml function --corner ff --at temp=125 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/ff_125_1.98/function``
   "ff (res low, cap low)",125 C,1.98 V,headroom,"sat_margin_mv -458.6 mV, cm_offset_mv 92.6",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner ff --at temp=125 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/ff_125_1.98/headroom``
   sf,-40 C,1.62 V,function,"rejection_db 35.04 dB, startup_us 1.665 us, passband_db -1.282 dB, cm_offset_lo_mv 4.58, cm_offset_hi_mv 0.53",met,``signoff sim build/crossings/crossings.toml function --corner sf --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/sf_-40_1.62/function``
   sf,-40 C,1.62 V,headroom,"sat_margin_mv 39.47 mV, cm_offset_mv 11.01",met,``signoff sim build/crossings/crossings.toml headroom --corner sf --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/sf_-40_1.62/headroom``
   sf,-40 C,1.98 V,function,"rejection_db 34.81 dB, startup_us 1.625 us, passband_db -1.17 dB, cm_offset_lo_mv -0.98, cm_offset_hi_mv -4.34",met,``signoff sim build/crossings/crossings.toml function --corner sf --at temp=-40 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/sf_-40_1.98/function``
   sf,-40 C,1.98 V,headroom,"sat_margin_mv 50.69 mV, cm_offset_mv 4.33",met,``signoff sim build/crossings/crossings.toml headroom --corner sf --at temp=-40 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/sf_-40_1.98/headroom``
   sf,125 C,1.62 V,function,"rejection_db 36.05 dB, startup_us 0.545 us, passband_db -2.563 dB, cm_offset_lo_mv 15.8, cm_offset_hi_mv -1.24",met,``signoff sim build/crossings/crossings.toml function --corner sf --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/sf_125_1.62/function``
   sf,125 C,1.62 V,headroom,"sat_margin_mv -1000 mV, cm_offset_mv 107.6",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner sf --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/sf_125_1.62/headroom``
   sf,125 C,1.98 V,function,"rejection_db 36.11 dB, startup_us 0.535 us, passband_db -1.776 dB, cm_offset_lo_mv 12.61, cm_offset_hi_mv -6.47",met,``signoff sim build/crossings/crossings.toml function --corner sf --at temp=125 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/sf_125_1.98/function``
   sf,125 C,1.98 V,headroom,"sat_margin_mv -307.6 mV, cm_offset_mv 88.89",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner sf --at temp=125 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/sf_125_1.98/headroom``
   fs,-40 C,1.62 V,function,"rejection_db 35.33 dB, startup_us 1.265 us, passband_db -1.41 dB, cm_offset_lo_mv 3.01, cm_offset_hi_mv -1.58",met,``signoff sim build/crossings/crossings.toml function --corner fs --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/fs_-40_1.62/function``
   fs,-40 C,1.62 V,headroom,"sat_margin_mv -37.47 mV, cm_offset_mv 14.2",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner fs --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/fs_-40_1.62/headroom``
   fs,-40 C,1.98 V,function,"rejection_db 35.22 dB, startup_us 1.242 us, passband_db -1.353 dB, cm_offset_lo_mv -2.03, cm_offset_hi_mv -5.92",met,``signoff sim build/crossings/crossings.toml function --corner fs --at temp=-40 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/fs_-40_1.98/function``
   fs,-40 C,1.98 V,headroom,"sat_margin_mv -47.05 mV, cm_offset_mv 8.19",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner fs --at temp=-40 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/fs_-40_1.98/headroom``
   fs,125 C,1.62 V,function,"rejection_db 36.57 dB, passband_db -2.699 dB, cm_offset_lo_mv 36.23, cm_offset_hi_mv -17.96",startup not measured,``signoff sim build/crossings/crossings.toml function --corner fs --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/fs_125_1.62/function``
   fs,125 C,1.62 V,headroom,"sat_margin_mv -1000 mV, cm_offset_mv 121.2",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner fs --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/fs_125_1.62/headroom``
   fs,125 C,1.98 V,function,"rejection_db 36.58 dB, passband_db -1.619 dB, cm_offset_lo_mv 33.85, cm_offset_hi_mv -20.72",startup not measured,``signoff sim build/crossings/crossings.toml function --corner fs --at temp=125 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/fs_125_1.98/function``
   fs,125 C,1.98 V,headroom,"sat_margin_mv -1000 mV, cm_offset_mv 131.3",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner fs --at temp=125 --at vdd=1.98 --samples 0 -j 1 --out build/crossings/fs_125_1.98/headroom``
   "ss (res high, cap high)",-40 C,1.62 V,gm_cell,mirror_ratio 4,met,``signoff sim build/crossings/crossings.toml gm_cell --corner ss --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ss_-40_1.62/gm_cell``
   "ss (res high, cap high)",-40 C,1.62 V,bias_dac,step_max_pct 9.695 %,met,``signoff sim build/crossings/crossings.toml bias_dac --corner ss --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ss_-40_1.62/bias_dac``
   "ss (res high, cap high)",-40 C,1.62 V,cmfb,pm_deg 65.42 deg,met,``signoff sim build/crossings/crossings.toml cmfb --corner ss --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ss_-40_1.62/cmfb``
   "ss (res high, cap high)",-40 C,1.62 V,cutoff,"fc_lo_err_pct 5.646 %, fc_hi_err_pct 4.709 %",met,``signoff sim build/crossings/crossings.toml cutoff --corner ss --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ss_-40_1.62/cutoff``
   "ff (res low, cap low)",125 C,1.62 V,gm_cell,mirror_ratio 3.961,met,``signoff sim build/crossings/crossings.toml gm_cell --corner ff --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_125_1.62/gm_cell``
   "ff (res low, cap low)",125 C,1.62 V,bias_dac,step_max_pct 9.66 %,met,``signoff sim build/crossings/crossings.toml bias_dac --corner ff --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_125_1.62/bias_dac``
   "ff (res low, cap low)",125 C,1.62 V,cmfb,pm_deg 60.38 deg,met,``signoff sim build/crossings/crossings.toml cmfb --corner ff --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_125_1.62/cmfb``
   "ff (res low, cap low)",125 C,1.62 V,cutoff,"fc_lo_err_pct -2.146 %, fc_hi_err_pct 3.921 %",met,``signoff sim build/crossings/crossings.toml cutoff --corner ff --at temp=125 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_125_1.62/cutoff``
   "ss (res low, cap low)",27 C,1.8 V,gm_cell,mirror_ratio 4,met,``signoff sim build/crossings/crossings.toml gm_cell --corner ss_rc_low --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/crossings/ss_rc_low_27_1.8/gm_cell``
   "ss (res low, cap low)",27 C,1.8 V,bias_dac,step_max_pct 9.688 %,met,``signoff sim build/crossings/crossings.toml bias_dac --corner ss_rc_low --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/crossings/ss_rc_low_27_1.8/bias_dac``
   "ss (res low, cap low)",27 C,1.8 V,headroom,"sat_margin_mv -37.35 mV, cm_offset_mv 40.73",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner ss_rc_low --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/crossings/ss_rc_low_27_1.8/headroom``
   "ss (res low, cap low)",27 C,1.8 V,function,"rejection_db 34.61 dB, startup_us 0.9366 us, passband_db -0.9584 dB, cm_offset_lo_mv 5.8, cm_offset_hi_mv -2.4",met,``signoff sim build/crossings/crossings.toml function --corner ss_rc_low --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/crossings/ss_rc_low_27_1.8/function``
   "ss (res low, cap low)",27 C,1.8 V,cmfb,pm_deg 58.59 deg,met,``signoff sim build/crossings/crossings.toml cmfb --corner ss_rc_low --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/crossings/ss_rc_low_27_1.8/cmfb``
   "ss (res low, cap low)",27 C,1.8 V,cutoff,"fc_lo_err_pct 0.1992 %, fc_hi_err_pct -0.0161 %",met,``signoff sim build/crossings/crossings.toml cutoff --corner ss_rc_low --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/crossings/ss_rc_low_27_1.8/cutoff``
   "ff (res high, cap high)",27 C,1.8 V,gm_cell,mirror_ratio 3.998,met,``signoff sim build/crossings/crossings.toml gm_cell --corner ff_rc_high --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/crossings/ff_rc_high_27_1.8/gm_cell``
   "ff (res high, cap high)",27 C,1.8 V,bias_dac,step_max_pct 9.693 %,met,``signoff sim build/crossings/crossings.toml bias_dac --corner ff_rc_high --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/crossings/ff_rc_high_27_1.8/bias_dac``
   "ff (res high, cap high)",27 C,1.8 V,headroom,"sat_margin_mv -187.1 mV, cm_offset_mv 21.86",headroom missed,``signoff sim build/crossings/crossings.toml headroom --corner ff_rc_high --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/crossings/ff_rc_high_27_1.8/headroom``
   "ff (res high, cap high)",27 C,1.8 V,function,"rejection_db 35.96 dB, startup_us 0.8906 us, passband_db -2.11 dB, cm_offset_lo_mv 1.55, cm_offset_hi_mv -5.7",met,``signoff sim build/crossings/crossings.toml function --corner ff_rc_high --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/crossings/ff_rc_high_27_1.8/function``
   "ff (res high, cap high)",27 C,1.8 V,cmfb,pm_deg 66.8 deg,met,``signoff sim build/crossings/crossings.toml cmfb --corner ff_rc_high --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/crossings/ff_rc_high_27_1.8/cmfb``
   "ff (res high, cap high)",27 C,1.8 V,cutoff,"fc_lo_err_pct -1.9 %, fc_hi_err_pct 0.7555 %",met,``signoff sim build/crossings/crossings.toml cutoff --corner ff_rc_high --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/crossings/ff_rc_high_27_1.8/cutoff``
   "ss (res low, cap low)",-40 C,1.62 V,cmfb,pm_deg 55.92 deg,met,``signoff sim build/crossings/crossings.toml cmfb --corner ss_rc_low --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ss_rc_low_-40_1.62/cmfb``
   tt,-40 C,1.62 V,"thd, 5 samples","thd_dbc -37.81 dBc, thd200_dbc -32.24 dBc",thd missed; thd_200 missed; thd_cold_samples missed,``signoff sim build/crossings/crossings.toml thd --corner tt --at temp=-40 --at vdd=1.62 --samples 5 -j 1 --out build/crossings/tt_-40_1.62/thd_samples``
   tt,-40 C,1.98 V,"thd, 5 samples","thd_dbc -37.72 dBc, thd200_dbc -32.21 dBc",thd missed; thd_200 missed; thd_cold_samples missed,``signoff sim build/crossings/crossings.toml thd --corner tt --at temp=-40 --at vdd=1.98 --samples 5 -j 1 --out build/crossings/tt_-40_1.98/thd_samples``
   "ff (res low, cap low)",-40 C,1.62 V,"thd, 5 samples","thd_dbc -35.02 dBc, thd200_dbc -30.47 dBc",thd missed; thd_200 missed; thd_cold_samples missed,``signoff sim build/crossings/crossings.toml thd --corner ff --at temp=-40 --at vdd=1.62 --samples 5 -j 1 --out build/crossings/ff_-40_1.62/thd_samples``
