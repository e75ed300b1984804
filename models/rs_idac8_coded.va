// rs_idac8_coded, rs_idac8 with the code table of one calibrated sample
// Written by rsdac veriloga from the lin run build/signoff/rs_idac8.sim.lin/spec/lin/tt_temp_27.0_sample_1
// (tt, 1.2 V, 27 C, seed 1)
// with table MD5 fd10233d04c8e03b17af81d4625ee042, and an output sweep of the same
// sample; do not edit.
//
// The code D7 to D0 sets the sink from IOUT to VSS. Each level is the run's
// prediction at 0.6 V from its measured components and table, and every level
// follows full scale's output characteristic, so the output conductance
// scales with the code. The inputs switch at half of VDD and draw nothing.
//
// The ports are the code's, not the block's VDD VSS IREF IOUT SEL[14:0],
// so a netlister must not bind this module to the rs_idac8 cell.

`include "disciplines.vams"

module rs_idac8_coded(VDD, VSS, IOUT, D7, D6, D5, D4, D3, D2, D1, D0);
    inout VDD, VSS, IOUT;
    input D7, D6, D5, D4, D3, D2, D1, D0;
    electrical VDD, VSS, IOUT, D7, D6, D5, D4, D3, D2, D1, D0;

    // Sink at 0.6 V of each code, in A; the end-point LSB is 1.016436e-07 A
    parameter real level_0 = 2.4276216039e-10;
    parameter real level_1 = 1.0263744956e-07;
    parameter real level_2 = 2.0376641484e-07;
    parameter real level_3 = 3.0427206636e-07;
    parameter real level_4 = 4.0666675376e-07;
    parameter real level_5 = 5.0182942704e-07;
    parameter real level_6 = 6.0351153396e-07;
    parameter real level_7 = 7.1042199975e-07;
    parameter real level_8 = 8.1302044676e-07;
    parameter real level_9 = 9.1394565243e-07;
    parameter real level_10 = 1.0159959497e-06;
    parameter real level_11 = 1.1174523278e-06;
    parameter real level_12 = 1.2195196023e-06;
    parameter real level_13 = 1.3212017093e-06;
    parameter real level_14 = 1.4223055076e-06;
    parameter real level_15 = 1.5247001950e-06;
    parameter real level_16 = 1.6261677716e-06;
    parameter real level_17 = 1.7270178133e-06;
    parameter real level_18 = 1.8287294992e-06;
    parameter real level_19 = 1.9304116062e-06;
    parameter real level_20 = 2.0325917632e-06;
    parameter real level_21 = 2.1337270450e-06;
    parameter real level_22 = 2.2338092706e-06;
    parameter real level_23 = 2.3363470092e-06;
    parameter real level_24 = 2.4387416966e-06;
    parameter real level_25 = 2.5398706618e-06;
    parameter real level_26 = 2.6422653492e-06;
    parameter real level_27 = 2.7432925305e-06;
    parameter real level_28 = 2.8444045185e-06;
    parameter real level_29 = 2.9467992059e-06;
    parameter real level_30 = 3.0479281711e-06;
    parameter real level_31 = 3.1503228585e-06;
    parameter real level_32 = 3.2501077400e-06;
    parameter real level_33 = 3.3525024274e-06;
    parameter real level_34 = 3.4540781045e-06;
    parameter real level_35 = 3.5564727919e-06;
    parameter real level_36 = 3.6572573670e-06;
    parameter real level_37 = 3.7593713711e-06;
    parameter real level_38 = 3.8605020961e-06;
    parameter real level_39 = 3.9621824433e-06;
    parameter real level_40 = 4.0642327406e-06;
    parameter real level_41 = 4.1653617058e-06;
    parameter real level_42 = 4.2664672639e-06;
    parameter real level_43 = 4.3688619513e-06;
    parameter real level_44 = 4.4691024348e-06;
    parameter real level_45 = 4.5714971222e-06;
    parameter real level_46 = 4.6733362076e-06;
    parameter real level_47 = 4.7750183146e-06;
    parameter real level_48 = 4.8774130020e-06;
    parameter real level_49 = 4.9785419672e-06;
    parameter real level_50 = 5.0790476188e-06;
    parameter real level_51 = 5.1814423062e-06;
    parameter real level_52 = 5.2829016931e-06;
    parameter real level_53 = 5.3845838001e-06;
    parameter real level_54 = 5.4858853847e-06;
    parameter real level_55 = 5.5878566461e-06;
    parameter real level_56 = 5.6894090373e-06;
    parameter real level_57 = 5.7910077917e-06;
    parameter real level_58 = 5.8918859503e-06;
    parameter real level_59 = 5.9935680573e-06;
    parameter real level_60 = 6.0954508702e-06;
    parameter real level_61 = 6.1974221316e-06;
    parameter real level_62 = 6.2989745228e-06;
    parameter real level_63 = 6.4006566298e-06;
    parameter real level_64 = 6.5022774386e-06;
    parameter real level_65 = 6.6031335428e-06;
    parameter real level_66 = 6.7093778854e-06;
    parameter real level_67 = 6.8104852195e-06;
    parameter real level_68 = 6.9086311316e-06;
    parameter real level_69 = 7.0110258190e-06;
    parameter real level_70 = 7.1118103941e-06;
    parameter real level_71 = 7.2130502315e-06;
    parameter real level_72 = 7.3150551232e-06;
    parameter real level_73 = 7.4170161537e-06;
    parameter real level_74 = 7.5194108411e-06;
    parameter real level_75 = 7.6207466827e-06;
    parameter real level_76 = 7.7231413701e-06;
    parameter real level_77 = 7.8226990696e-06;
    parameter real level_78 = 7.9243198784e-06;
    parameter real level_79 = 8.0262057450e-06;
    parameter real level_80 = 8.1267283738e-06;
    parameter real level_81 = 8.2291230612e-06;
    parameter real level_82 = 8.3302350492e-06;
    parameter real level_83 = 8.4326297366e-06;
    parameter real level_84 = 8.5338853639e-06;
    parameter real level_85 = 8.6357712305e-06;
    parameter real level_86 = 8.7370975630e-06;
    parameter real level_87 = 8.8387796700e-06;
    parameter real level_88 = 8.9399086352e-06;
    parameter real level_89 = 9.0418850326e-06;
    parameter real level_90 = 9.1437708992e-06;
    parameter real level_91 = 9.2454825851e-06;
    parameter real level_92 = 9.3466694784e-06;
    parameter real level_93 = 9.4483451555e-06;
    parameter real level_94 = 9.5501697239e-06;
    parameter real level_95 = 9.6515244180e-06;
    parameter real level_96 = 9.7529807961e-06;
    parameter real level_97 = 9.8542741920e-06;
    parameter real level_98 = 9.9561600586e-06;
    parameter real level_99 = 1.0058393362e-05;
    parameter real level_100 = 1.0159522327e-05;
    parameter real level_101 = 1.0261204434e-05;
    parameter real level_102 = 1.0362825243e-05;
    parameter real level_103 = 1.0464702920e-05;
    parameter real level_104 = 1.0565833645e-05;
    parameter real level_105 = 1.0667603259e-05;
    parameter real level_106 = 1.0769178936e-05;
    parameter real level_107 = 1.0870414331e-05;
    parameter real level_108 = 1.0972390728e-05;
    parameter real level_109 = 1.1073729770e-05;
    parameter real level_110 = 1.1175602927e-05;
    parameter real level_111 = 1.1276206683e-05;
    parameter real level_112 = 1.1378744421e-05;
    parameter real level_113 = 1.1481139109e-05;
    parameter real level_114 = 1.1582268074e-05;
    parameter real level_115 = 1.1683295255e-05;
    parameter real level_116 = 1.1784916064e-05;
    parameter real level_117 = 1.1886598171e-05;
    parameter real level_118 = 1.1987727136e-05;
    parameter real level_119 = 1.2090121824e-05;
    parameter real level_120 = 1.2190627475e-05;
    parameter real level_121 = 1.2292505152e-05;
    parameter real level_122 = 1.2394899839e-05;
    parameter real level_123 = 1.2496475517e-05;
    parameter real level_124 = 1.2597545173e-05;
    parameter real level_125 = 1.2699375855e-05;
    parameter real level_126 = 1.2800504821e-05;
    parameter real level_127 = 1.2902899508e-05;
    parameter real level_128 = 1.3003510341e-05;
    parameter real level_129 = 1.3105905028e-05;
    parameter real level_130 = 1.3207033994e-05;
    parameter real level_131 = 1.3308864676e-05;
    parameter real level_132 = 1.3409934332e-05;
    parameter real level_133 = 1.3511510010e-05;
    parameter real level_134 = 1.3613904697e-05;
    parameter real level_135 = 1.3715782374e-05;
    parameter real level_136 = 1.3816288025e-05;
    parameter real level_137 = 1.3918682713e-05;
    parameter real level_138 = 1.4019811678e-05;
    parameter real level_139 = 1.4121493785e-05;
    parameter real level_140 = 1.4223114594e-05;
    parameter real level_141 = 1.4324141775e-05;
    parameter real level_142 = 1.4425270740e-05;
    parameter real level_143 = 1.4527665428e-05;
    parameter real level_144 = 1.4630203166e-05;
    parameter real level_145 = 1.4730806922e-05;
    parameter real level_146 = 1.4832680079e-05;
    parameter real level_147 = 1.4934019121e-05;
    parameter real level_148 = 1.5035995518e-05;
    parameter real level_149 = 1.5137230913e-05;
    parameter real level_150 = 1.5238806590e-05;
    parameter real level_151 = 1.5340576204e-05;
    parameter real level_152 = 1.5441706929e-05;
    parameter real level_153 = 1.5543584606e-05;
    parameter real level_154 = 1.5645205415e-05;
    parameter real level_155 = 1.5746887522e-05;
    parameter real level_156 = 1.5848016487e-05;
    parameter real level_157 = 1.5950249790e-05;
    parameter real level_158 = 1.6052135657e-05;
    parameter real level_159 = 1.6153429053e-05;
    parameter real level_160 = 1.6254885431e-05;
    parameter real level_161 = 1.6356240125e-05;
    parameter real level_162 = 1.6458064694e-05;
    parameter real level_163 = 1.6559740371e-05;
    parameter real level_164 = 1.6660927264e-05;
    parameter real level_165 = 1.6762638950e-05;
    parameter real level_166 = 1.6864524816e-05;
    parameter real level_167 = 1.6966501214e-05;
    parameter real level_168 = 1.7067630179e-05;
    parameter real level_169 = 1.7169312286e-05;
    parameter real level_170 = 1.7270638619e-05;
    parameter real level_171 = 1.7372524485e-05;
    parameter real level_172 = 1.7473780112e-05;
    parameter real level_173 = 1.7576174800e-05;
    parameter real level_174 = 1.7677286788e-05;
    parameter real level_175 = 1.7779681475e-05;
    parameter real level_176 = 1.7880204104e-05;
    parameter real level_177 = 1.7982089971e-05;
    parameter real level_178 = 1.8083710779e-05;
    parameter real level_179 = 1.8183268479e-05;
    parameter real level_180 = 1.8285663166e-05;
    parameter real level_181 = 1.8386999008e-05;
    parameter real level_182 = 1.8489393695e-05;
    parameter real level_183 = 1.8591354726e-05;
    parameter real level_184 = 1.8693359617e-05;
    parameter real level_185 = 1.8794599455e-05;
    parameter real level_186 = 1.8895384030e-05;
    parameter real level_187 = 1.8997778717e-05;
    parameter real level_188 = 1.9095924630e-05;
    parameter real level_189 = 1.9197031964e-05;
    parameter real level_190 = 1.9303276306e-05;
    parameter real level_191 = 1.9404132410e-05;
    parameter real level_192 = 1.9505753219e-05;
    parameter real level_193 = 1.9607435326e-05;
    parameter real level_194 = 1.9708987717e-05;
    parameter real level_195 = 1.9810958979e-05;
    parameter real level_196 = 1.9912841792e-05;
    parameter real level_197 = 2.0014523899e-05;
    parameter real level_198 = 2.0115402057e-05;
    parameter real level_199 = 2.0217000812e-05;
    parameter real level_200 = 2.0318553203e-05;
    parameter real level_201 = 2.0420524464e-05;
    parameter real level_202 = 2.0521826049e-05;
    parameter real level_203 = 2.0623508156e-05;
    parameter real level_204 = 2.0724967543e-05;
    parameter real level_205 = 2.0827362230e-05;
    parameter real level_206 = 2.0927867882e-05;
    parameter real level_207 = 2.1028996847e-05;
    parameter real level_208 = 2.1131391534e-05;
    parameter real level_209 = 2.1233073641e-05;
    parameter real level_210 = 2.1334912727e-05;
    parameter real level_211 = 2.1437307414e-05;
    parameter real level_212 = 2.1537547898e-05;
    parameter real level_213 = 2.1639942585e-05;
    parameter real level_214 = 2.1741048143e-05;
    parameter real level_215 = 2.1842177108e-05;
    parameter real level_216 = 2.1944227406e-05;
    parameter real level_217 = 2.2045907753e-05;
    parameter real level_218 = 2.2147038478e-05;
    parameter real level_219 = 2.2249152482e-05;
    parameter real level_220 = 2.2349937057e-05;
    parameter real level_221 = 2.2452331744e-05;
    parameter real level_222 = 2.2553907422e-05;
    parameter real level_223 = 2.2656302109e-05;
    parameter real level_224 = 2.2756086990e-05;
    parameter real level_225 = 2.2858481678e-05;
    parameter real level_226 = 2.2959610643e-05;
    parameter real level_227 = 2.3062005331e-05;
    parameter real level_228 = 2.3163117318e-05;
    parameter real level_229 = 2.3264144500e-05;
    parameter real level_230 = 2.3366539187e-05;
    parameter real level_231 = 2.3467668152e-05;
    parameter real level_232 = 2.3570062840e-05;
    parameter real level_233 = 2.3672600578e-05;
    parameter real level_234 = 2.3772682804e-05;
    parameter real level_235 = 2.3873818086e-05;
    parameter real level_236 = 2.3975998243e-05;
    parameter real level_237 = 2.4077680350e-05;
    parameter real level_238 = 2.4179392036e-05;
    parameter real level_239 = 2.4280242077e-05;
    parameter real level_240 = 2.4381709654e-05;
    parameter real level_241 = 2.4484104341e-05;
    parameter real level_242 = 2.4585208140e-05;
    parameter real level_243 = 2.4686890247e-05;
    parameter real level_244 = 2.4788957521e-05;
    parameter real level_245 = 2.4890413899e-05;
    parameter real level_246 = 2.4992464197e-05;
    parameter real level_247 = 2.5093389402e-05;
    parameter real level_248 = 2.5195987849e-05;
    parameter real level_249 = 2.5302898315e-05;
    parameter real level_250 = 2.5404580422e-05;
    parameter real level_251 = 2.5499743095e-05;
    parameter real level_252 = 2.5602137783e-05;
    parameter real level_253 = 2.5702643434e-05;
    parameter real level_254 = 2.5803772399e-05;
    parameter real level_255 = 2.5906167087e-05;

    // Full scale's sink over its value at 0.6 V, from 0 V in steps of 0.025 V
    parameter real shape_0 = 0.0000000000;
    parameter real shape_1 = 0.4928194358;
    parameter real shape_2 = 0.7694589243;
    parameter real shape_3 = 0.8946304309;
    parameter real shape_4 = 0.9461964500;
    parameter real shape_5 = 0.9701631845;
    parameter real shape_6 = 0.9833073352;
    parameter real shape_7 = 0.9909161447;
    parameter real shape_8 = 0.9948733863;
    parameter real shape_9 = 0.9965758866;
    parameter real shape_10 = 0.9973230601;
    parameter real shape_11 = 0.9977490265;
    parameter real shape_12 = 0.9980561974;
    parameter real shape_13 = 0.9983085027;
    parameter real shape_14 = 0.9985306319;
    parameter real shape_15 = 0.9987335771;
    parameter real shape_16 = 0.9989228244;
    parameter real shape_17 = 0.9991012010;
    parameter real shape_18 = 0.9992699396;
    parameter real shape_19 = 0.9994290319;
    parameter real shape_20 = 0.9995772256;
    parameter real shape_21 = 0.9997120109;
    parameter real shape_22 = 0.9998298033;
    parameter real shape_23 = 0.9999266996;
    parameter real shape_24 = 1.0000000000;
    parameter real shape_25 = 1.0000503022;
    parameter real shape_26 = 1.0000824338;
    parameter real shape_27 = 1.0001032068;
    parameter real shape_28 = 1.0001181006;
    parameter real shape_29 = 1.0001301038;
    parameter real shape_30 = 1.0001405565;
    parameter real shape_31 = 1.0001500521;
    parameter real shape_32 = 1.0001588983;
    parameter real shape_33 = 1.0001672709;
    parameter real shape_34 = 1.0001752808;
    parameter real shape_35 = 1.0001830021;
    parameter real shape_36 = 1.0001904874;
    parameter real shape_37 = 1.0001977753;
    parameter real shape_38 = 1.0002048948;
    parameter real shape_39 = 1.0002118690;
    parameter real shape_40 = 1.0002187156;
    parameter real shape_41 = 1.0002254492;
    parameter real shape_42 = 1.0002320818;
    parameter real shape_43 = 1.0002386233;
    parameter real shape_44 = 1.0002450818;
    parameter real shape_45 = 1.0002515014;
    parameter real shape_46 = 1.0002578116;
    parameter real shape_47 = 1.0002640577;
    parameter real shape_48 = 1.0002702441;
    parameter real shape_step = 0.025;

    integer code;
    integer index;
    real level;
    real low;
    real high;
    real position;

    analog begin
        // Read the code at half of VDD
        code = 0;
        if (V(D7, VSS) > V(VDD, VSS) / 2) code = code + 128;
        if (V(D6, VSS) > V(VDD, VSS) / 2) code = code + 64;
        if (V(D5, VSS) > V(VDD, VSS) / 2) code = code + 32;
        if (V(D4, VSS) > V(VDD, VSS) / 2) code = code + 16;
        if (V(D3, VSS) > V(VDD, VSS) / 2) code = code + 8;
        if (V(D2, VSS) > V(VDD, VSS) / 2) code = code + 4;
        if (V(D1, VSS) > V(VDD, VSS) / 2) code = code + 2;
        if (V(D0, VSS) > V(VDD, VSS) / 2) code = code + 1;

        // Look up the level
        case (code)
            0: level = level_0;
            1: level = level_1;
            2: level = level_2;
            3: level = level_3;
            4: level = level_4;
            5: level = level_5;
            6: level = level_6;
            7: level = level_7;
            8: level = level_8;
            9: level = level_9;
            10: level = level_10;
            11: level = level_11;
            12: level = level_12;
            13: level = level_13;
            14: level = level_14;
            15: level = level_15;
            16: level = level_16;
            17: level = level_17;
            18: level = level_18;
            19: level = level_19;
            20: level = level_20;
            21: level = level_21;
            22: level = level_22;
            23: level = level_23;
            24: level = level_24;
            25: level = level_25;
            26: level = level_26;
            27: level = level_27;
            28: level = level_28;
            29: level = level_29;
            30: level = level_30;
            31: level = level_31;
            32: level = level_32;
            33: level = level_33;
            34: level = level_34;
            35: level = level_35;
            36: level = level_36;
            37: level = level_37;
            38: level = level_38;
            39: level = level_39;
            40: level = level_40;
            41: level = level_41;
            42: level = level_42;
            43: level = level_43;
            44: level = level_44;
            45: level = level_45;
            46: level = level_46;
            47: level = level_47;
            48: level = level_48;
            49: level = level_49;
            50: level = level_50;
            51: level = level_51;
            52: level = level_52;
            53: level = level_53;
            54: level = level_54;
            55: level = level_55;
            56: level = level_56;
            57: level = level_57;
            58: level = level_58;
            59: level = level_59;
            60: level = level_60;
            61: level = level_61;
            62: level = level_62;
            63: level = level_63;
            64: level = level_64;
            65: level = level_65;
            66: level = level_66;
            67: level = level_67;
            68: level = level_68;
            69: level = level_69;
            70: level = level_70;
            71: level = level_71;
            72: level = level_72;
            73: level = level_73;
            74: level = level_74;
            75: level = level_75;
            76: level = level_76;
            77: level = level_77;
            78: level = level_78;
            79: level = level_79;
            80: level = level_80;
            81: level = level_81;
            82: level = level_82;
            83: level = level_83;
            84: level = level_84;
            85: level = level_85;
            86: level = level_86;
            87: level = level_87;
            88: level = level_88;
            89: level = level_89;
            90: level = level_90;
            91: level = level_91;
            92: level = level_92;
            93: level = level_93;
            94: level = level_94;
            95: level = level_95;
            96: level = level_96;
            97: level = level_97;
            98: level = level_98;
            99: level = level_99;
            100: level = level_100;
            101: level = level_101;
            102: level = level_102;
            103: level = level_103;
            104: level = level_104;
            105: level = level_105;
            106: level = level_106;
            107: level = level_107;
            108: level = level_108;
            109: level = level_109;
            110: level = level_110;
            111: level = level_111;
            112: level = level_112;
            113: level = level_113;
            114: level = level_114;
            115: level = level_115;
            116: level = level_116;
            117: level = level_117;
            118: level = level_118;
            119: level = level_119;
            120: level = level_120;
            121: level = level_121;
            122: level = level_122;
            123: level = level_123;
            124: level = level_124;
            125: level = level_125;
            126: level = level_126;
            127: level = level_127;
            128: level = level_128;
            129: level = level_129;
            130: level = level_130;
            131: level = level_131;
            132: level = level_132;
            133: level = level_133;
            134: level = level_134;
            135: level = level_135;
            136: level = level_136;
            137: level = level_137;
            138: level = level_138;
            139: level = level_139;
            140: level = level_140;
            141: level = level_141;
            142: level = level_142;
            143: level = level_143;
            144: level = level_144;
            145: level = level_145;
            146: level = level_146;
            147: level = level_147;
            148: level = level_148;
            149: level = level_149;
            150: level = level_150;
            151: level = level_151;
            152: level = level_152;
            153: level = level_153;
            154: level = level_154;
            155: level = level_155;
            156: level = level_156;
            157: level = level_157;
            158: level = level_158;
            159: level = level_159;
            160: level = level_160;
            161: level = level_161;
            162: level = level_162;
            163: level = level_163;
            164: level = level_164;
            165: level = level_165;
            166: level = level_166;
            167: level = level_167;
            168: level = level_168;
            169: level = level_169;
            170: level = level_170;
            171: level = level_171;
            172: level = level_172;
            173: level = level_173;
            174: level = level_174;
            175: level = level_175;
            176: level = level_176;
            177: level = level_177;
            178: level = level_178;
            179: level = level_179;
            180: level = level_180;
            181: level = level_181;
            182: level = level_182;
            183: level = level_183;
            184: level = level_184;
            185: level = level_185;
            186: level = level_186;
            187: level = level_187;
            188: level = level_188;
            189: level = level_189;
            190: level = level_190;
            191: level = level_191;
            192: level = level_192;
            193: level = level_193;
            194: level = level_194;
            195: level = level_195;
            196: level = level_196;
            197: level = level_197;
            198: level = level_198;
            199: level = level_199;
            200: level = level_200;
            201: level = level_201;
            202: level = level_202;
            203: level = level_203;
            204: level = level_204;
            205: level = level_205;
            206: level = level_206;
            207: level = level_207;
            208: level = level_208;
            209: level = level_209;
            210: level = level_210;
            211: level = level_211;
            212: level = level_212;
            213: level = level_213;
            214: level = level_214;
            215: level = level_215;
            216: level = level_216;
            217: level = level_217;
            218: level = level_218;
            219: level = level_219;
            220: level = level_220;
            221: level = level_221;
            222: level = level_222;
            223: level = level_223;
            224: level = level_224;
            225: level = level_225;
            226: level = level_226;
            227: level = level_227;
            228: level = level_228;
            229: level = level_229;
            230: level = level_230;
            231: level = level_231;
            232: level = level_232;
            233: level = level_233;
            234: level = level_234;
            235: level = level_235;
            236: level = level_236;
            237: level = level_237;
            238: level = level_238;
            239: level = level_239;
            240: level = level_240;
            241: level = level_241;
            242: level = level_242;
            243: level = level_243;
            244: level = level_244;
            245: level = level_245;
            246: level = level_246;
            247: level = level_247;
            248: level = level_248;
            249: level = level_249;
            250: level = level_250;
            251: level = level_251;
            252: level = level_252;
            253: level = level_253;
            254: level = level_254;
            255: level = level_255;
            default: level = 0;
        endcase

        // Interpolate the output characteristic
        // The end segments carry on past 0 V and past the sweep's top.
        position = V(IOUT, VSS) / shape_step;
        index = floor(position);
        if (index < 0) index = 0;
        if (index > 47) index = 47;
        case (index)
            0: begin low = shape_0; high = shape_1; end
            1: begin low = shape_1; high = shape_2; end
            2: begin low = shape_2; high = shape_3; end
            3: begin low = shape_3; high = shape_4; end
            4: begin low = shape_4; high = shape_5; end
            5: begin low = shape_5; high = shape_6; end
            6: begin low = shape_6; high = shape_7; end
            7: begin low = shape_7; high = shape_8; end
            8: begin low = shape_8; high = shape_9; end
            9: begin low = shape_9; high = shape_10; end
            10: begin low = shape_10; high = shape_11; end
            11: begin low = shape_11; high = shape_12; end
            12: begin low = shape_12; high = shape_13; end
            13: begin low = shape_13; high = shape_14; end
            14: begin low = shape_14; high = shape_15; end
            15: begin low = shape_15; high = shape_16; end
            16: begin low = shape_16; high = shape_17; end
            17: begin low = shape_17; high = shape_18; end
            18: begin low = shape_18; high = shape_19; end
            19: begin low = shape_19; high = shape_20; end
            20: begin low = shape_20; high = shape_21; end
            21: begin low = shape_21; high = shape_22; end
            22: begin low = shape_22; high = shape_23; end
            23: begin low = shape_23; high = shape_24; end
            24: begin low = shape_24; high = shape_25; end
            25: begin low = shape_25; high = shape_26; end
            26: begin low = shape_26; high = shape_27; end
            27: begin low = shape_27; high = shape_28; end
            28: begin low = shape_28; high = shape_29; end
            29: begin low = shape_29; high = shape_30; end
            30: begin low = shape_30; high = shape_31; end
            31: begin low = shape_31; high = shape_32; end
            32: begin low = shape_32; high = shape_33; end
            33: begin low = shape_33; high = shape_34; end
            34: begin low = shape_34; high = shape_35; end
            35: begin low = shape_35; high = shape_36; end
            36: begin low = shape_36; high = shape_37; end
            37: begin low = shape_37; high = shape_38; end
            38: begin low = shape_38; high = shape_39; end
            39: begin low = shape_39; high = shape_40; end
            40: begin low = shape_40; high = shape_41; end
            41: begin low = shape_41; high = shape_42; end
            42: begin low = shape_42; high = shape_43; end
            43: begin low = shape_43; high = shape_44; end
            44: begin low = shape_44; high = shape_45; end
            45: begin low = shape_45; high = shape_46; end
            46: begin low = shape_46; high = shape_47; end
            47: begin low = shape_47; high = shape_48; end
            default: begin low = 0; high = 0; end
        endcase

        // Sink the level at the output's voltage
        I(IOUT, VSS) <+ level * (low + (high - low) * (position - index));
    end
endmodule
