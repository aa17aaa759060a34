* lpf, extracted by Magic
