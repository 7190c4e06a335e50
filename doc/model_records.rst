Model records
=============

The real-number model (rtl/gibbous_cap_model.sv) carries the records that are too long for CI. `make model-records` runs the model bench at the three corners, which builds the model's parameters from block runs of the extracted core and the schematic blocks, and then runs the model over all 17 codes and over the supply range. The figures below were made by `python3 -m gibbous.model_records build/signoff/gibbous_cap`, which reads the model parameters that the model bench of `make signoff` on 3fff70e wrote, so they come from the same parameters as that run's model rows. The records are in build/model/transfer.csv and build/model/supply.csv.

.. list-table::
   :header-rows: 1

   * - corner
     - code step against 25 mV x VDD/1.2 V
     - INL over 17 codes
     - code 8 against VDD/2
     - dVOUT/dVDD at code 8
     - model against transistors (model_gain, model_code8)
   * - tt
     - -2.08 %
     - 0.0000 %
     - -0.4 mV
     - 0.499
     - +0.020 %, 0.58 mV
   * - slow_cold
     - -2.05 %
     - 0.0000 %
     - +134.8 mV
     - 0.616
     - -0.005 %, 0.13 mV
   * - fast_hot
     - -2.59 %
     - 0.0000 %
     - -183.7 mV
     - 0.358
     - -0.006 %, 0.89 mV

Code 8 balances only at tt, because the reference units follow the cap corner and the 3.2 pF sensor does not. At balance the output moves with VDD by one half, which is the level of AGNDQ, so the excitation cancels the supply. Away from balance the sensor's excess charge scales with VDD too, which gives the 0.616 and 0.358.

The model has one OTA gain over the whole range, so its INL is zero by construction; the transistor-level INL is in the sweep bench (0.016 % at tt in the same run). The model also leaves out the wake-up (its first conversion after EN is valid unless WAKE_TAU_NS is set, as the sequencer's bench sets it), the hold buffer's gain, pedestal and droop, leakage, slewing, the AGND kick, noise and mismatch, and it fixes its ratios at the corner's VDD, so the supply sweep shows the transfer equation rather than a measured supply rejection.
