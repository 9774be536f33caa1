#pragma once

struct IntegerParameter {
    const char *name;
    long low;
    long high;
};

extern const char MODEL_NAME[];
extern const IntegerParameter CODES[2];
