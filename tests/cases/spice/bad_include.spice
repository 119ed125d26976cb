missing include
.include "cells/absent.spice"
.end
