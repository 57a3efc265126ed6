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

        {MB1   pmos 2.00 0.50 1 TAILB TAILB VDD VDD}
        {MB2   nmos 0.30 1.00 1 TAILB TON  VSS  VSS}
        {MB3   pmos 0.30 0.13 1 TAILB TON  VDD  VDD}
        {MP7   pmos 2.00 0.50 1 CS   TAILB VDD  VDD}

        {MP5   pmos 16.00 0.50 8 DN  I1   CS   VDD}
        {MP6   pmos 16.00 0.50 8 DT  I2   CS   VDD}
        {MC5   pmos 12.00 0.13 6 CN   VSS  DN   DN}
        {MC6   pmos 12.00 0.13 6 CT   VSS  DT   DT}
        {MCN   pmos 1.00 1.00 1 VDD  CN   VDD  VDD}
        {MCT   pmos 1.00 1.00 1 VDD  CT   VDD  VDD}

        {MSI1  nmos 0.50 0.13 1 CN   INT  SN   VSS}
        {MSI2  nmos 0.50 0.13 1 CT   INT  TN   VSS}
        {MSD1  nmos 0.50 0.13 1 CN   DUMP VSS  VSS}
        {MSD2  nmos 0.50 0.13 1 CT   DUMP VSS  VSS}

        {MEQ   nmos 0.50 0.13 1 SN   EQ   TN   VSS}
        {MRS1  nmos 0.50 0.13 1 SN   EQ   VSS  VSS}
        {MRS2  nmos 0.50 0.13 1 TN   EQ   VSS  VSS}

        {MN3   nmos 2.00 0.50 1 SN   TN   FN   VSS}
        {MN4   nmos 2.00 0.50 1 TN   SN   FN   VSS}
        {MN8   nmos 1.00 0.13 1 FN   SE   VSS  VSS}
        {MP1   pmos 2.00 0.25 1 SN   TN   FP   VDD}
        {MP2   pmos 2.00 0.25 1 TN   SN   FP   VDD}
        {MP9   pmos 1.00 0.13 1 FP   SEB  VDD  VDD}

        {MOD1  pmos 0.15 0.50 1 OD   SN   VDD  VDD}
        {MOD2  pmos 0.15 0.50 1 D    SEB  OD   VDD}
        {MOD3  nmos 0.50 0.13 1 D    SN   VSS  VSS}
        {MOD4  nmos 0.50 0.13 1 D    SEB  VSS  VSS}
        {MOB1  pmos 0.15 0.50 1 OB   TN   VDD  VDD}
        {MOB2  pmos 0.15 0.50 1 DB   SEB  OB   VDD}
        {MOB3  nmos 0.50 0.13 1 DB   TN   VSS  VSS}
        {MOB4  nmos 0.50 0.13 1 DB   SEB  VSS  VSS}

        {MRP   pmos 0.30 0.50 1 RP   TAILB VDD  VDD}
        {MRC   pmos 0.50 1.00 1 VDD  RP   VDD  VDD}
        {MRR   nmos 0.30 0.13 1 RP   EQ   VSS  VSS}
        {MDTN  nmos 0.60 0.13 1 DETB RP   VSS  VSS}
        {MDTP  pmos 0.15 0.50 1 DETB RP   VDD  VDD}
        {MDIN  nmos 0.30 0.13 1 DET  DETB VSS  VSS}
        {MDIP  pmos 0.60 0.13 1 DET  DETB VDD  VDD}

        {MC1N  nmos 0.30 0.50 1 EB   E    VSS  VSS}
        {MC1P  pmos 0.30 0.50 1 EB   E    VDD  VDD}
        {MC2N  nmos 0.30 0.50 1 EA   EB   VSS  VSS}
        {MC2P  pmos 0.30 0.50 1 EA   EB   VDD  VDD}
        {MC3N  nmos 0.30 0.50 1 EAB  EA   VSS  VSS}
        {MC3P  pmos 0.30 0.50 1 EAB  EA   VDD  VDD}
        {MC4N  nmos 0.30 0.50 1 P    EAB  VSS  VSS}
        {MC4P  pmos 0.30 0.50 1 P    EAB  VDD  VDD}
        {MC5N  nmos 0.30 0.50 1 PB   P    VSS  VSS}
        {MC5P  pmos 0.30 0.50 1 PB   P    VDD  VDD}
        {MD1N  nmos 0.30 0.50 1 PD1  PB   VSS  VSS}
        {MD1P  pmos 0.30 0.50 1 PD1  PB   VDD  VDD}
        {MD2N  nmos 0.30 0.50 1 PD2  PD1  VSS  VSS}
        {MD2P  pmos 0.30 0.50 1 PD2  PD1  VDD  VDD}
        {MD3N  nmos 0.30 0.50 1 PD3  PD2  VSS  VSS}
        {MD3P  pmos 0.30 0.50 1 PD3  PD2  VDD  VDD}
        {MD4N  nmos 0.30 0.50 1 PD4  PD3  VSS  VSS}
        {MD4P  pmos 0.30 0.50 1 PD4  PD3  VDD  VDD}
        {MC6N  nmos 0.30 0.50 1 EC   PD4  VSS  VSS}
        {MC6P  pmos 0.30 0.50 1 EC   PD4  VDD  VDD}
        {MC7N  nmos 0.30 0.50 1 ECB  EC   VSS  VSS}
        {MC7P  pmos 0.30 0.50 1 ECB  EC   VDD  VDD}

        {MTN1  nmos 0.30 0.13 1 TONB E    VSS  VSS}
        {MTN2  nmos 0.30 0.13 1 TONB P    VSS  VSS}
        {MTP1  pmos 0.60 0.13 1 TONA E    VDD  VDD}
        {MTP2  pmos 0.60 0.13 1 TONB P    TONA VDD}
        {MTIN  nmos 0.30 0.13 1 TON  TONB VSS  VSS}
        {MTIP  pmos 0.60 0.13 1 TON  TONB VDD  VDD}

        {MRN1  nmos 0.30 0.13 1 R    EA   VSS  VSS}
        {MRN2  nmos 0.30 0.13 1 R    P    VSS  VSS}
        {MRP1  pmos 0.60 0.13 1 RA   EA   VDD  VDD}
        {MRP2  pmos 0.60 0.13 1 R    P    RA   VDD}

        {MQN1  nmos 0.30 0.13 1 EQ   EC   VSS  VSS}
        {MQN2  nmos 0.30 0.13 1 EQ   SE   VSS  VSS}
        {MQP1  pmos 0.60 0.13 1 EQA  EC   VDD  VDD}
        {MQP2  pmos 0.60 0.13 1 EQ   SE   EQA  VDD}

        {MIN1  nmos 0.30 0.13 1 INT  ECB  VSS  VSS}
        {MIN2  nmos 0.30 0.13 1 INT  DET  VSS  VSS}
        {MIP1  pmos 0.60 0.13 1 INTA ECB  VDD  VDD}
        {MIP2  pmos 0.60 0.13 1 INT  DET  INTA VDD}
        {MDUN  nmos 0.30 0.13 1 DUMP INT  VSS  VSS}
        {MDUP  pmos 0.60 0.13 1 DUMP INT  VDD  VDD}

        {MSN1  nmos 0.30 0.13 1 SE   EB   VSS  VSS}
        {MSN2  nmos 0.30 0.13 1 SE   DETB VSS  VSS}
        {MSN3  nmos 0.30 0.13 1 SE   INT  VSS  VSS}
        {MSP1  pmos 0.60 0.13 1 SEA  EB   VDD  VDD}
        {MSP2  pmos 0.60 0.13 1 SEC  DETB SEA  VDD}
        {MSP3  pmos 0.60 0.13 1 SE   INT  SEC  VDD}
        {MSBN  nmos 0.50 0.13 1 SEB  SE   VSS  VSS}
        {MSBP  pmos 1.00 0.13 1 SEB  SE   VDD  VDD}
    }
}
