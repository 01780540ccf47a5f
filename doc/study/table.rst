.. list-table:: Every row at tt, ss_cold and ff_hot (written by ``doc/study/table.py``)
   :header-rows: 1

   * - Row
     - Corner
     - class-A baseline, gate-offset trims
     - 1. class-AB, attenuated inputs
     - 2. class-A, current trims
     - 3. class-A, gate-offset trims, sized for speed
     - 3, second drawing: replica pedestal, small sinks
   * - supply_current (at most 3 uA)
     - tt
     - **26.1**
     - 2.64
     - **15.6**
     - **5.79**
     - **6.21**
   * -
     - ss_cold
     - **25.8**
     - 2.63
     - **15.4**
     - **5.7**
     - **6.07**
   * -
     - ff_hot
     - **26.5**
     - 2.69
     - **15.8**
     - **5.89**
     - **6.27**
   * - nonlinearity (at most 4 %)
     - tt
     - 1.44
     - **5.14**
     - 1.74
     - **5.24**
     - 3.73
   * -
     - ss_cold
     - **7.73**
     - **14**
     - **6.08**
     - **8.11**
     - **9.87**
   * -
     - ff_hot
     - **7.99**
     - **19**
     - **4.35**
     - **13.2**
     - **6.62**
   * - thd (at most 3 %)
     - tt
     - **10.3**
     - **52.8**
     - **14.7**
     - **6.04**
     - 1.19
   * -
     - ss_cold
     - **8.29**
     - **88.4**
     - **12.3**
     - 0.785
     - 1.29
   * -
     - ff_hot
     - **11**
     - **212**
     - **16.8**
     - **8.05**
     - 1.89
   * - bandwidth (at least 1 MHz)
     - tt
     - **0.238**
     - **0.00319**
     - **0.144**
     - 1.46
     - **0.328**
   * -
     - ss_cold
     - **0.264**
     - **0.00347**
     - **0.166**
     - **0.346**
     - **0.321**
   * -
     - ff_hot
     - **0.229**
     - **0.00323**
     - **0.129**
     - **0.00821**
     - **0.333**
   * - peaking (at most 2 dB)
     - tt
     - **2.26**
     - 0
     - **4.48**
     - 0.0826
     - 0.14
   * -
     - ss_cold
     - **2.07**
     - 0
     - **3.79**
     - 0.000324
     - 0.204
   * -
     - ff_hot
     - **2.72**
     - 0
     - **5.38**
     - 1.44
     - 0.0981
   * - output_offset (at least -8 and at most 8 nA)
     - tt
     - -1.93 to 1.84
     - **-33.8 to 31.5**
     - -4.44 to 4.82
     - -6.83 to 5.8
     - **-29.3 to 25.5**
   * -
     - ss_cold
     - **8.6 to 16.8**
     - **-135 to 147**
     - **-2.48 to 25.3**
     - **1.09 to 27.1**
     - **-41.7 to 32.6**
   * -
     - ff_hot
     - **-14.5 to 2.14**
     - **-95.8 to 64.8**
     - **-15.3 to 14.7**
     - **-19 to -0.0979**
     - **-33.1 to 49.2**
   * - output_noise (at most 1 pA/rtHz, stretch)
     - tt
     - **8.27**
     - **17.3**
     - **10.3**
     - **8.3**
     - **9.2**
   * -
     - ss_cold
     - **8.08**
     - **18.9**
     - **10**
     - **8.59**
     - **9.74**
   * -
     - ff_hot
     - **8.04**
     - **16.2**
     - **9.83**
     - **7.34**
     - **8.18**
   * - nonlinearity_mc (at most 4 %)
     - tt
     - **4.54**
     - **18.4**
     - **4.07**
     - **12.6**
     - **33.5**
   * -
     - ss_cold
     - **13.3**
     - **69.7**
     - **16.6**
     - **23.9**
     - **53.4**
   * -
     - ff_hot
     - **17**
     - **130**
     - **11.3**
     - **22.3**
     - **36.1**
   * - nonlinearity_ib_range (at most 4 %)
     - tt
     - 0.709
     - **6.23**
     - 1.39
     - **6.13**
     - **4.39**
   * -
     - ss_cold
     - **30.7**
     - **22.4**
     - **15.2**
     - **19.4**
     - **11.3**
   * -
     - ff_hot
     - **5.17**
     - **26.9**
     - **4.64**
     - **17.1**
     - **4.12**
   * - supply_current_240na (at most 3 uA)
     - tt
     - **30.7**
     - **3.33**
     - **19.2**
     - **7.44**
     - **8.29**
   * -
     - ss_cold
     - **29.8**
     - **3.32**
     - **18.8**
     - **7.61**
     - **8.64**
   * -
     - ff_hot
     - **30.8**
     - **3.35**
     - **19.2**
     - **7.3**
     - **7.9**
   * - bandwidth_both_inputs (at least 1 MHz)
     - tt
     - **0.105**
     - **0.00319**
     - **0.039**
     - **0.586**
     - **0.328**
   * -
     - ss_cold
     - **0.12**
     - **0.00347**
     - **0.0459**
     - **0.346**
     - **0.321**
   * -
     - ff_hot
     - **0.0976**
     - **0.00323**
     - **0.0307**
     - **0.00821**
     - **0.333**
   * - peaking_both_inputs (at most 2 dB)
     - tt
     - **2.26**
     - 0
     - **4.48**
     - 0.434
     - 0.14
   * -
     - ss_cold
     - **2.07**
     - 0
     - **3.79**
     - 0.359
     - 0.204
   * -
     - ff_hot
     - **2.72**
     - 0
     - **5.38**
     - **2.95**
     - 0.0981
   * - thd_ib_range (at most 3 %)
     - tt
     - **8.57**
     - **495**
     - **119**
     - **3.37**
     - 2.73
   * -
     - ss_cold
     - **13.1**
     - **337**
     - **153**
     - **4.48**
     - **4.93**
   * -
     - ff_hot
     - **8.12**
     - **1.09e+03**
     - **48.1**
     - **12**
     - **4.45**
