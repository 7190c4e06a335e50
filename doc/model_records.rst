Model records
=============

The real-number model (rtl/gibbous_cap_model.sv) carries the records that are too long for CI. `make model-records` runs the model bench at the three corners, which builds the model's parameters from block runs of the extracted core and the schematic blocks, and then runs the model over all 17 codes and over the supply range. The run below was made on the commit that added the datasheet, with the results in build/model/transfer.csv and build/model/supply.csv.

.. list-table::
   :header-rows: 1

   * - corner
     - code step against 25 mV x VDD/1.2 V
     - INL over 17 codes
     - code 8 against VDD/2
     - dVOUT/dVDD at code 8
     - model against transistors (model_gain)
   * - tt
     - -1.99 %
     - 0.0000 %
     - -2.3 mV
     - 0.499
     - +0.011 %
   * - slow_cold
     - -2.00 %
     - 0.0000 %
     - +133.3 mV
     - 0.616
     - -0.0005 %
   * - fast_hot
     - -2.44 %
     - 0.0000 %
     - -185.0 mV
     - 0.358
     - -0.19 %

Code 8 balances only at tt, because the reference units follow the cap corner and the 3.2 pF sensor does not. At balance the output moves with VDD by one half, which is the level of AGNDQ, so the excitation cancels the supply. Away from balance the sensor's excess charge scales with VDD too, which gives the 0.616 and 0.358.

The model has one OTA gain over the whole range, so its INL is zero by construction; the transistor-level INL is in the sweep bench (0.005 % at tt). The model also leaves out the wake-up (its first conversion after EN is valid unless WAKE_TAU_NS is set, as the sequencer's bench sets it), the hold buffer's gain, pedestal and droop, leakage, slewing, the AGND kick, noise and mismatch, and it fixes its ratios at the corner's VDD, so the supply sweep shows the transfer equation rather than a measured supply rejection.
