// ----------------------------------------------------------------------
// ffi.rs      libngspice shared API, functions used here
// ----------------------------------------------------------------------

use std::os::raw::{c_char, c_double, c_int, c_short, c_void};

#[repr(C)]
pub struct VectorInfo {
    pub name: *mut c_char,
    pub kind: c_int,
    pub flags: c_short,
    pub real: *mut c_double,
    pub complex: *mut c_void,
    pub length: c_int,
}

pub type SendChar = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type SendStat = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
pub type SendData = extern "C" fn(*mut c_void, c_int, c_int, *mut c_void) -> c_int;
pub type SendInitData = extern "C" fn(*mut c_void, c_int, *mut c_void) -> c_int;
pub type BackgroundRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;

#[link(name = "ngspice")]
extern "C" {
    pub fn ngSpice_Init(
        send_char: Option<SendChar>,
        send_stat: Option<SendStat>,
        controlled_exit: Option<ControlledExit>,
        send_data: Option<SendData>,
        send_init_data: Option<SendInitData>,
        background_running: Option<BackgroundRunning>,
        user: *mut c_void,
    ) -> c_int;
    pub fn ngSpice_Circ(lines: *mut *mut c_char) -> c_int;
    pub fn ngSpice_Command(command: *mut c_char) -> c_int;
    pub fn ngGet_Vec_Info(name: *mut c_char) -> *mut VectorInfo;
    pub fn ngSpice_CurPlot() -> *mut c_char;
    pub fn ngSpice_AllVecs(plot: *mut c_char) -> *mut *mut c_char;
}
