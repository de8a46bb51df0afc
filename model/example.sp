* lna_core's behavioural model between its coils, pads and bonds, S21 at 5.8 GHz
* The mode decode and the bypass path stay on the kit's devices, since the gain
* path runs through the bypass's parting switch and past its open arms.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include build/model/tt/lna_core_model.spice
.include ip/coils.spice
.include ip/lna_mode.spice
.include ip/lna_bypass.spice
.include ip/lna.spice

.param vdd=1.8

* supply on its bond wire, and each ground on its own bonds, coupled, then a shared via
VBOARD BOARD 0 {vdd}
LBOND BOARD BOND 1n
RBOND BOND VCC 0.2
LVSS VSS PADDLE 50p
LVSSO VSSO PADDLE 50p
KBONDS LVSS LVSSO 0.3
LSHARED PADDLE 0 10p

* EN held high and BYP low, each through 1 kohm, and the 100 uA reference
VEN ENSRC 0 {vdd}
REN ENSRC EN 1k
RBYP BYP 0 1k
IBIAS BOARD IREF 100u

* 50 ohm ports on 80 fF pads, which return to VSS, each with the kit's 2 kV ESD pair
V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50
CPADI IN VSS 80f
CPADO OUT VSS 80f
XESDVDDI VCC IN VSS diodevdd_2kv
XESDVSSI VCC IN VSS diodevss_2kv
XESDVDDO VCC OUT VSS diodevdd_2kv
XESDVSSO VCC OUT VSS diodevss_2kv

XLNA IN OUT VCC VSS VSSO EN BYP IREF lna

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi build/model/lna_core.osdi
set num_threads=1
op
sp lin 1 5.8e9 5.8e9
let s21_db = db(S_2_1)
print s21_db
.endc
.end
