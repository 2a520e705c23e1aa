* Sense-enable delay chain

.subckt rf_delay_chain rwl rd_en sae vdd vss

* slow stage, falls through minimum NMOS in series
* The series stack sets the chain delay and follows the cell read current
* across corners. Add or remove devices here to tune it.
xp1 n1 rwl vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn1a n1 rwl n1a vss sg13_lv_nmos w=0.5u l=0.13u
xn1b n1a rwl vss vss sg13_lv_nmos w=0.5u l=0.13u

* restoring stage, strong PMOS so that only NMOS edges set the delay
xp2 n2 n1 vdd vdd sg13_lv_pmos w=3u l=0.2u ng=2
xn2 n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u

* read gate, wide NMOS stack for a fast falling sae_n
xp3a sae_n n2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp3b sae_n rd_en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xn3a sae_n n2 n3 vss sg13_lv_nmos w=5u l=0.13u ng=2
xn3b n3 rd_en vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* sae driver for 32 columns, about 120 fF of gates and wire
xp4 sae sae_n vdd vdd sg13_lv_pmos w=16u l=0.2u ng=8
xn4 sae sae_n vss vss sg13_lv_nmos w=6u l=0.13u ng=4

.ends rf_delay_chain
