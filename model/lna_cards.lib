* elavo behavioural model cards, a library section a corner
* This file is generated. Regenerate it with the command below instead of editing it.
* command: .venv/bin/python -m elavo.cards build/signoff/elavo --output model/lna_cards.lib
* run: build/signoff/elavo, whose report.json is dated 2026-12-23 08:29:44 UTC
* project commit: cfcba1a
* Load a corner with '.lib lna_cards.lib CORNER' and the compiled elavo_lna (pre_osdi lna.osdi),
* then place it as 'n1 rfin rfout vss lna_fit'.

.lib typical
.model lna_fit elavo_lna
+ input_resistance=45.45
+ input_inductance=102.3p
+ input_capacitance=51.79f
+ input_pad_capacitance=9.48f
+ input_shunt_inductance=300.5p
+ input_shunt_resistance=30
+ input_transconductance=122m
+ tank_inductance=100p
+ tank_capacitance=54.99f
+ interstage_resistance=118.6
+ interstage_inductance=100f
+ interstage_capacitance=119.3f
+ output_transconductance=100m
+ output_current_limit=20.54m
+ output_resistance=45.5
+ output_inductance=78.76p
+ output_capacitance=92.41f
+ output_series_inductance=322.7p
+ output_series_capacitance=31.03f
+ output_pad_capacitance=37.87f
+ noise_voltage_correlated=715.9p
+ noise_voltage_uncorrelated=417p
+ noise_current_uncorrelated=5.861p
+ noise_conductance=-6.144m
+ noise_capacitance=29.86f
.endl typical

.lib slow
.model lna_fit elavo_lna
+ input_resistance=45.53
+ input_inductance=140.2p
+ input_capacitance=49.56f
+ input_pad_capacitance=14.89f
+ input_shunt_inductance=245.5p
+ input_shunt_resistance=30
+ input_transconductance=88.49m
+ tank_inductance=100p
+ tank_capacitance=60.34f
+ interstage_resistance=98.77
+ interstage_inductance=8.086p
+ interstage_capacitance=130.7f
+ output_transconductance=100m
+ output_current_limit=16.94m
+ output_resistance=37.03
+ output_inductance=84.8p
+ output_capacitance=91.85f
+ output_series_inductance=277.2p
+ output_series_capacitance=42.04f
+ output_pad_capacitance=42.73f
+ noise_voltage_correlated=868.2p
+ noise_voltage_uncorrelated=694.1p
+ noise_current_uncorrelated=2.674p
+ noise_conductance=-6.125m
+ noise_capacitance=40.39f
.endl slow

.lib slow_cold
.model lna_fit elavo_lna
+ input_resistance=46.86
+ input_inductance=128.7p
+ input_capacitance=45.07f
+ input_pad_capacitance=14.19f
+ input_shunt_inductance=237.3p
+ input_shunt_resistance=30
+ input_transconductance=149m
+ tank_inductance=100p
+ tank_capacitance=57.2f
+ interstage_resistance=100.3
+ interstage_inductance=100f
+ interstage_capacitance=166.4f
+ output_transconductance=100m
+ output_current_limit=20.49m
+ output_resistance=38.52
+ output_inductance=74.04p
+ output_capacitance=103.2f
+ output_series_inductance=286.1p
+ output_series_capacitance=39.24f
+ output_pad_capacitance=41.6f
+ noise_voltage_correlated=733.5p
+ noise_voltage_uncorrelated=520.7p
+ noise_current_uncorrelated=3.691p
+ noise_conductance=-6.272m
+ noise_capacitance=32.03f
.endl slow_cold

.lib fast
.model lna_fit elavo_lna
+ input_resistance=40.23
+ input_inductance=54.21p
+ input_capacitance=54.6f
+ input_pad_capacitance=1a
+ input_shunt_inductance=343.4p
+ input_shunt_resistance=30
+ input_transconductance=813.3m
+ tank_inductance=100p
+ tank_capacitance=54.44f
+ interstage_resistance=152.3
+ interstage_inductance=100f
+ interstage_capacitance=575f
+ output_transconductance=100m
+ output_current_limit=26.34m
+ output_resistance=57.87
+ output_inductance=84.98p
+ output_capacitance=80.93f
+ output_series_inductance=360.6p
+ output_series_capacitance=24.24f
+ output_pad_capacitance=32.21f
+ noise_voltage_correlated=627p
+ noise_voltage_uncorrelated=1.477a
+ noise_current_uncorrelated=6.219p
+ noise_conductance=-5.298m
+ noise_capacitance=22.78f
.endl fast
