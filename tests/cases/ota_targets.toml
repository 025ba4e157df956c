# currents in uA, voltages in V

[common]
vcmi = 0.35
band_hz = [150, 12000]
design_corner = "tt"
swing_corner = "ss_hot"
bias_ua = 2.5
settle_ns = 30
mirror_wiring_ff = 20

[ota1]
sampling_pf = 0.7335
integrating_pf = 2.934
output_pf = 0.35
step_v = 0.9
gbw_mhz = 60
tail_ua = 36
gain_db = 66
current_ua = 75
flicker_uv = 12
swing_v = 0.15

[ota2]
sampling_pf = 0.0489
integrating_pf = 0.1956
output_pf = 0.35
step_v = 0.27
gbw_mhz = 45
tail_ua = 14
gain_db = 66
current_ua = 30
flicker_uv = 40
swing_v = 0.15
vcmi = 0.4
