# Expander rest current spread thirty times over corners

The expander's rest current was set by replica devices whose drain (rd) sat at the gate of the cs sink, about 3 mV above cs. The replicas ran at a drain voltage near zero while the expander devices had 0.3 to 0.9 V, so the expander devices carried 1.3, 10 and 40 times their replica's current at ss_cold, tt and ff_hot. The rest conductance was 0.7, 4.8 and 21 uS (about 0.5, 3.4 and 15 codes), and nothing oscillated at ff_hot.

Fix: cs is driven by an NMOS follower whose gate comes from the replica node through a regular-Vt inverter, so rd sits about 0.3 V above cs, close to the expander devices' own drain voltage. The loop rang without compensation, so a 0.2 pF Miller capacitor is placed across the inverter. The rest conductance is now 2.7, 2.5 and 2.6 uS at tt, ss_cold and ff_hot (about 2 codes at 1.5 MHz), from `signoff sim signoff/cintone.toml expander --corner CORNER`.
