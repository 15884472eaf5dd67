# 0.5 V rail: gate pole not found at ss

- Symptom: `signoff sim signoff/witra.toml ac_0v5 --corner ss` (schematic) voids its run at zero load. The margins are printed (75.9 deg at zero load, 75.0 deg at full load) but the gate-pole measure fails, and the figures that rest on it are dropped. tt and ff pass (74.9 and 73.5 deg at worst).
- Cause: the testbench takes the gate pole 3 dB under the flattest point of the gate response above a twentieth of the crossover. With C_z at 12 pF the mid-band plateau between the lag zero and the gate pole is only about 150x wide, and its flattest point changes by 0.03 dB per step at ss. The response also has a valley near 80 MHz, where the OTA's feed-through takes over, and its slope there passes through zero. The search picks the valley.
- What we tried: the valley stays with the old 4u/2u PMOS mirror. C_z at 24 pF still lost to the valley. At 36 pF (as landed) the run passes at ss with 75.9 deg, but the 0 to 50 uA step is then still 1.2 to 1.4 % low after 100 us (block testbench at tt and ss), because C_z moves three times the charge through the OTA.
- Status: C_z stays at 12 pF. The row needs the flat-region search bounded below the valley (for example to ten times the crossover), which is a change to the ac testbench.
