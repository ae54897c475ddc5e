* Matched pi attenuator between 50 ohm ports, plain resistors
* For a voltage ratio k = 10^(loss_db / 20), each shunt arm is 50 (k + 1) / (k - 1) and the series arm
* 50 (k^2 - 1) / (2 k), so both ports see exactly 50 ohm.
.subckt attenuator a b loss_db=3
.param k = {pwr(10, loss_db / 20)}
.param rshunt = {50 * (k + 1) / (k - 1)}
.param rseries = {50 * (k * k - 1) / (2 * k)}
Rshunt1 a 0 {rshunt}
Rseries a b {rseries}
Rshunt2 b 0 {rshunt}
.ends attenuator
