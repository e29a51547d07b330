* elavo behavioural model cards, a library section a corner
* This file is generated. Regenerate it with the command below instead of editing it.
* command: .venv/bin/python -m elavo.cards build/signoff/elavo --output model/lna_cards.lib
* run: build/signoff/elavo, whose report.json is dated 2026-12-24 01:46:40 UTC
* project commit: 4f58bb9
* Load a corner with '.lib lna_cards.lib CORNER' and the compiled elavo_lna (pre_osdi lna.osdi),
* then place it as 'n1 rfin rfout vss lna_fit'.

.lib typical
.model lna_fit elavo_lna
+ input_resistance=48.7
+ input_inductance=162.6p
+ input_capacitance=36f
+ input_pad_capacitance=18.74f
+ input_shunt_inductance=212.5p
+ input_shunt_resistance=30
+ input_transconductance=62.5m
+ tank_inductance=100p
+ tank_capacitance=56.32f
+ interstage_resistance=117.1
+ interstage_inductance=100f
+ interstage_capacitance=80.79f
+ output_transconductance=100m
+ output_current_limit=20.54m
+ output_resistance=43.89
+ output_inductance=74.35p
+ output_capacitance=102f
+ output_series_inductance=325.2p
+ output_series_capacitance=31.93f
+ output_pad_capacitance=39.51f
+ noise_voltage_correlated=854.2p
+ noise_voltage_uncorrelated=508.9p
+ noise_current_uncorrelated=3.466p
+ noise_conductance=-5.184m
+ noise_capacitance=26.88f
.endl typical

.lib slow
.model lna_fit elavo_lna
+ input_resistance=45.62
+ input_inductance=158.8p
+ input_capacitance=44.56f
+ input_pad_capacitance=17.52f
+ input_shunt_inductance=227.3p
+ input_shunt_resistance=30
+ input_transconductance=65.62m
+ tank_inductance=100p
+ tank_capacitance=62.85f
+ interstage_resistance=105.5
+ interstage_inductance=100f
+ interstage_capacitance=118.5f
+ output_transconductance=100m
+ output_current_limit=15.54m
+ output_resistance=38.27
+ output_inductance=98.03p
+ output_capacitance=83.99f
+ output_series_inductance=278.7p
+ output_series_capacitance=43.31f
+ output_pad_capacitance=43.37f
+ noise_voltage_correlated=961.7p
+ noise_voltage_uncorrelated=731p
+ noise_current_uncorrelated=0.001297a
+ noise_conductance=-5.597m
+ noise_capacitance=37.95f
.endl slow

.lib slow_cold
.model lna_fit elavo_lna
+ input_resistance=48.31
+ input_inductance=167.4p
+ input_capacitance=36.73f
+ input_pad_capacitance=19.22f
+ input_shunt_inductance=202.4p
+ input_shunt_resistance=30
+ input_transconductance=73.06m
+ tank_inductance=100p
+ tank_capacitance=59.15f
+ interstage_resistance=103.2
+ interstage_inductance=100f
+ interstage_capacitance=100.3f
+ output_transconductance=100m
+ output_current_limit=19.88m
+ output_resistance=37.95
+ output_inductance=74.86p
+ output_capacitance=106.7f
+ output_series_inductance=285.2p
+ output_series_capacitance=40.96f
+ output_pad_capacitance=43.02f
+ noise_voltage_correlated=823.5p
+ noise_voltage_uncorrelated=574.6p
+ noise_current_uncorrelated=1.632p
+ noise_conductance=-5.481m
+ noise_capacitance=29.61f
.endl slow_cold

.lib fast
.model lna_fit elavo_lna
+ input_resistance=50.63
+ input_inductance=160.5p
+ input_capacitance=29.9f
+ input_pad_capacitance=19.14f
+ input_shunt_inductance=214.8p
+ input_shunt_resistance=30
+ input_transconductance=102.1m
+ tank_inductance=100p
+ tank_capacitance=53.45f
+ interstage_resistance=156.3
+ interstage_inductance=100f
+ interstage_capacitance=98.18f
+ output_transconductance=100m
+ output_current_limit=27.72m
+ output_resistance=55.35
+ output_inductance=74.23p
+ output_capacitance=97.05f
+ output_series_inductance=380.3p
+ output_series_capacitance=23.89f
+ output_pad_capacitance=34.14f
+ noise_voltage_correlated=759.1p
+ noise_voltage_uncorrelated=315.4p
+ noise_current_uncorrelated=3.64p
+ noise_conductance=-4.761m
+ noise_capacitance=20.94f
.endl fast
