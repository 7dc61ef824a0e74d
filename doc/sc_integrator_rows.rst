.. written by python3 doc/rows.py from the values of the run of make signoff on a clone of ca3ef19 (6 cores), with settle and settle_predict from signoff sim of settle on 19c50ec; not edited by hand

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - least margin
   * - coeff_err
     - ≤ 0.5
     - %
     - 0.1641
     - 0.161
     - 0.1722
     - 0.1456
     - 0.1579
     - 0.1786
     - 0.1902
     - 0.3098 (ff_hot)
   * - ota_gain
     - ≥ 60
     - dB
     - 73.03
     - 73.24
     - 71.64
     - 73.63
     - 72
     - 72.81
     - 71.25
     - 11.25 (ff_hot)
   * - settle
     - ≤ 40
     - ns
     - 20.44
     - 18.72
     - 23.15
     - 20.32
     - 23.15
     - 20.18
     - 21.82
     - 16.85 (ss_hot)
   * - coeff_mismatch
     - ≥ -0.5, ≤ 0.5
     - %
     - -0.2313 to -0.1023
     - 
     - 
     - 
     - 
     - 
     - 
     - 0.2687 (tt, 3sigma of 40 samples)
   * - idd
     - ≤ 1
     - mA
     - 0.3304
     - 0.3243
     - 0.3371
     - 0.324
     - 0.3368
     - 0.3246
     - 0.3383
     - 0.6617 (ff_hot)
   * - swing
     - ≥ 0.8
     - V
     - 0.8991
     - 0.8991
     - 0.8738
     - 0.8992
     - 0.8739
     - 0.8991
     - 0.8736
     - 0.0736 (ff_hot)
   * - coeff_predict
     - ≤ 0.05
     - %
     - 0.0374
     - 0.035
     - 0.0409
     - 0.0317
     - 0.0389
     - 0.0382
     - 0.0443
     - 0.0057 (ff_hot)
   * - settle_predict
     - ≤ 10
     - %
     - 1.141
     - 1.126
     - 2.27
     - 0.881
     - 7.374
     - 12.44
     - 2.419
     - -2.439 (ff_cold)
   * - area (stretch)
     - ≤ 30000
     - um2
     - 3.395e+04
     - 
     - 
     - 
     - 
     - 
     - 
     - -3947 (the bounding box of sc_integrator)
   * - coeff_mag_err
     - ≤ 0.5
     - %
     - -0.1641
     - -0.161
     - -0.1722
     - -0.1456
     - -0.1579
     - -0.1786
     - -0.1902
     - 0.6456 (ss_cold)
   * - ron
     - ≤ 400
     - ohm
     - 141.3
     - 127.2
     - 161
     - 135.1
     - 178
     - 103.5
     - 152.3
     - 222 (ss_hot)
   * - stress
     - ≤ 1.98
     - V
     - 1.865
     - 1.873
     - 1.868
     - 1.871
     - 1.871
     - 1.87
     - 1.865
     - 0.1075 (tt_cold)
   * - junction_fwd_cell
     - ≤ 0.3
     - V
     - 0.1142
     - 0.1157
     - 0.1618
     - 0.1244
     - 0.1363
     - 0.1122
     - 0.1216
     - 0.1382 (tt_hot)
   * - gain_predict
     - ≤ 3
     - dB
     - 0.19
     - 0.21
     - 0.191
     - 0.184
     - 0.189
     - 0.229
     - 0.187
     - 2.771 (ff_cold)
   * - step
     - ≥ -2, ≤ 2
     - mV
     - 0.1886
     - 0.2464
     - 0.07495
     - 0.1877
     - 0.0276
     - 0.2754
     - 0.1406
     - 1.725 (ff_cold)
   * - reset_hold
     - ≤ 10
     - mV
     - 0.4398
     - 0.2788
     - 0.1986
     - 4.108
     - 1.225
     - 0.012
     - 0.3708
     - 5.892 (ss_cold)
   * - stress_circuit
     - ≤ 1.98
     - V
     - 1.891
     - 1.907
     - 1.875
     - 1.92
     - 1.882
     - 1.888
     - 1.868
     - 0.0598 (ss_cold)
   * - junction_fwd
     - ≤ 0.3
     - V
     - 0.0756
     - 0.0781
     - 0.073
     - 0.0804
     - 0.0742
     - 0.0714
     - 0.0678
     - 0.2196 (ss_cold)
   * - stress_overload
     - ≤ 1.98
     - V
     - 1.891
     - 1.907
     - 1.875
     - 1.921
     - 1.882
     - 1.888
     - 1.867
     - 0.0595 (ss_cold)
   * - junction_fwd_overload
     - ≤ 0.3
     - V
     - 0.0909
     - 0.0801
     - 0.0916
     - 0.0881
     - 0.0869
     - 0.078
     - 0.0928
     - 0.2072 (ff_hot)
   * - clock_gap
     - ≥ 1.5
     - ns
     - 2.71
     - 2.715
     - 2.728
     - 3.241
     - 3.244
     - 2.305
     - 2.369
     - 0.8051 (ff_cold)
   * - clock_delay
     - ≥ 0.5
     - ns
     - 1.102
     - 1.11
     - 1.105
     - 1.325
     - 1.312
     - 0.9444
     - 0.966
     - 0.4444 (ff_cold)
   * - clock_phase2
     - ≥ 43
     - ns
     - 46.22
     - 46.2
     - 46.21
     - 45.47
     - 45.49
     - 46.77
     - 46.7
     - 2.47 (ss_cold)
   * - array_ratio (stretch)
     - ≤ 0.5
     - %
     - 0.007297
     - 0.007297
     - 0.007297
     - 0.006284
     - 0.006284
     - 0.008357
     - 0.008357
     - 0.4916 (ff_cold)
