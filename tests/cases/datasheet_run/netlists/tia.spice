* tia, extracted by Magic
