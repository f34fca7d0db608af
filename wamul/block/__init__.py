# Array blocks
