# crtl_core network

# The comparator's devices, one record each: name, kind (nmos or pmos), total width
# and length in um, fingers, and the drain, gate, source and bulk nets. The xschem
# writer and the Magic layout script both read this list and nothing else.
# doc/crtl_core.rst gives the reason for every part and size.

namespace eval crtl_core {
    variable pins {I1 I2 E D DB VDD VSS}

    variable devices {
        {MR1   nmos 1.00 0.13 1 I1   R    VSS  VSS}
        {MR2   nmos 1.00 0.13 1 I2   R    VSS  VSS}

        {MB1   pmos 3.00 0.50 1 TAILB TAILB VDD  VDD}
        {MB2   nmos 0.30 1.00 1 TAILB VDD  VSS  VSS}
        {MCB   pmos 4.00 2.00 1 VDD  TAILB VDD  VDD}
        {MP7   pmos 12.00 0.50 4 CS   TAILB VDD  VDD}

        {MP5   pmos 32.00 0.25 16 DN   I1   CS   VDD}
        {MP6   pmos 32.00 0.25 16 DT   I2   CS   VDD}
        {MC5   pmos 24.00 0.13 12 CN   VSS  DN   DN}
        {MC6   pmos 24.00 0.13 12 CT   VSS  DT   DT}

        {MSD1  nmos 1.00 0.13 1 CN   DUMP VSS  VSS}
        {MSD2  nmos 1.00 0.13 1 CT   DUMP VSS  VSS}
        {MSI1  nmos 1.00 0.13 1 CN   INT  SN   VSS}
        {MSI2  nmos 1.00 0.13 1 CT   INT  TN   VSS}
        {MRS1  nmos 0.50 0.13 1 SN   EQ   VSS  VSS}
        {MRS2  nmos 0.50 0.13 1 TN   EQ   VSS  VSS}
        {MEQ   nmos 0.50 0.13 1 SN   EQ   TN   VSS}
        {MN3   nmos 4.00 0.25 2 SN   TN   FN   VSS}
        {MN4   nmos 4.00 0.25 2 TN   SN   FN   VSS}
        {MP1   pmos 6.00 0.18 3 SN   TN   FP   VDD}
        {MP2   pmos 6.00 0.18 3 TN   SN   FP   VDD}
        {MOD1  pmos 2.00 0.13 1 OD   TN   VDD  VDD}
        {MOD2  nmos 1.00 0.13 1 OD   TN   VSS  VSS}
        {MOD3  pmos 3.00 0.13 2 D    OD   VDD  VDD}
        {MOD4  nmos 2.00 0.13 1 D    OD   VSS  VSS}
        {MOB1  pmos 2.00 0.13 1 OB   SN   VDD  VDD}
        {MOB2  nmos 1.00 0.13 1 OB   SN   VSS  VSS}
        {MOB3  pmos 3.00 0.13 2 DB   OB   VDD  VDD}
        {MOB4  nmos 2.00 0.13 1 DB   OB   VSS  VSS}
        {MN8   nmos 6.00 0.13 3 FN   SE   VSS  VSS}
        {MP9   pmos 12.00 0.13 6 FP   SEB  VDD  VDD}

        {MB3   pmos 2.00 0.50 1 REPB REPB VDD  VDD}
        {MB4   nmos 0.30 1.00 1 REPB VDD  VSS  VSS}
        {MCR   pmos 2.00 2.00 1 VDD  REPB VDD  VDD}
        {MRP   pmos 4.20 0.50 1 RP   REPB VDD  VDD}
        {MRC   pmos 0.50 1.00 1 VDD  RP   VDD  VDD}
        {MRR   nmos 0.50 0.13 1 RP   PB   VSS  VSS}
        {MDTN  nmos 0.60 0.13 1 DETB RP   VSS  VSS}
        {MDTP  pmos 0.15 0.50 1 DETB RP   VDD  VDD}
        {MDTR  pmos 1.00 0.13 1 DETB P    VDD  VDD}
        {MDIN  nmos 1.00 0.13 1 DET  DETB VSS  VSS}
        {MDIP  pmos 4.00 0.13 1 DET  DETB VDD  VDD}

        {MC1N  nmos 4.00 0.13 1 EB   E    VSS  VSS}
        {MC1P  pmos 4.00 0.13 1 EB   E    VDD  VDD}
        {MC2N  nmos 3.00 0.13 1 P    EB   VSS  VSS}
        {MC2P  pmos 8.00 0.13 1 P    EB   VDD  VDD}
        {MC3N  nmos 3.00 0.13 1 PB   P    VSS  VSS}
        {MC3P  pmos 4.00 0.13 1 PB   P    VDD  VDD}

        {MRN1  nmos 6.00 0.13 1 R    E    VSS  VSS}
        {MRN2  nmos 3.00 0.13 1 R    P    VSS  VSS}
        {MRP1  pmos 6.00 0.13 1 RA   E    VDD  VDD}
        {MRP2  pmos 6.00 0.13 1 R    P    RA   VDD}

        {MQN1  nmos 3.00 0.13 1 EQ   P    VSS  VSS}
        {MQN2  nmos 3.00 0.13 1 EQ   SE   VSS  VSS}
        {MQP1  pmos 4.00 0.13 1 EQA  P    VDD  VDD}
        {MQP2  pmos 4.00 0.13 1 EQ   SE   EQA  VDD}

        {MIN1  nmos 1.50 0.13 1 INT  PB   VSS  VSS}
        {MIN2  nmos 3.00 0.13 1 INT  DET  VSS  VSS}
        {MIP1  pmos 16.00 0.13 1 INTA PB   VDD  VDD}
        {MIP2  pmos 6.00 0.13 1 INT  DET  INTA VDD}
        {MDUN  nmos 1.20 0.13 1 DUMP INT  VSS  VSS}
        {MDUP  pmos 2.40 0.13 1 DUMP INT  VDD  VDD}

        {MSN1  nmos 3.00 0.13 1 SEB  E    SEN  VSS}
        {MSN2  nmos 3.00 0.13 1 SEN  DET  VSS  VSS}
        {MSP1  pmos 2.00 0.13 1 SEB  E    VDD  VDD}
        {MSP2  pmos 2.00 0.13 1 SEB  DET  VDD  VDD}
        {MSEN  nmos 4.00 0.13 1 SE   SEB  VSS  VSS}
        {MSEP  pmos 8.00 0.13 1 SE   SEB  VDD  VDD}
    }
}
