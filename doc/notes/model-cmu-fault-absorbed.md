# A C_mu sign slip does not move the model's S21

The first choice of planted model fault was C_mu read from the wrong sign of the inner Y12. In a hand run of the model bench at typ on the extracted core it moved the model's S21 from 20.40 to 20.17 dB, an error of 0.17 dB against the transistors, far inside the specification's 0.7 dB, so model_s21 would not catch it.

The cause is the fit itself. The hybrid-pi is fitted to the array's Y at 8.7 GHz, so C_pi and CJCP are taken as Im(Y11) and Im(Y22) less C_mu. A C_mu of the wrong sign is made up by C_pi and CJCP, and only Y12 is left wrong. The PFSF branch neutralises that feedback at 8.7 GHz, so little of the slip reaches S21.

The planted fault is now a slip in the extraction of the drawn passives instead: their series impedance read as 1/Y12 where it is -1/Y12 (tests/cases/model_y12_sign.patch). Every drawn R and C then turns negative, and the model's S21 at typ reads 28.01 dB against 20.34 dB. The unit test of the fit (tests/test_model.py) still recovers C_mu with its sign from a known stage.
