* gm, extracted by Magic
